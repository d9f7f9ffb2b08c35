// ============================================================================
// dco_logic.sv : calibration and modulation mapper of the DCO
// ============================================================================

`timescale 1ps / 1fs

module dco_logic (
    input  logic              refclk,
    input  logic              ckv,
    input  logic              rst_n,
    input  logic              en,
    input  logic              cal_start,
    input  logic        [5:0] ch_user,
    input  logic signed [9:0] mod,
    output logic        [5:0] ch,
    output logic       [14:0] ct,
    output logic       [63:0] ft,
    output logic              cal_done,
    output logic              cal_error,
    output logic       [11:0] scale_low,
    output logic       [11:0] scale_high,
    output logic       [11:0] scale_mid
);

  localparam int DEFAULT_SCALE = 1363;   // 21.3 in Q6.6

  // --------------------------------------------------------------------------
  // Reset synchronisers
  // --------------------------------------------------------------------------
  // Asserted at once, released on each domain's own clock. With ckv stopped,
  // the ckv domain stays in reset until the oscillator runs.

  logic [1:0] ref_reset, ckv_reset;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) ref_reset <= '0;
    else        ref_reset <= {ref_reset[0], 1'b1};
  end

  always_ff @(posedge ckv or negedge rst_n) begin
    if (!rst_n) ckv_reset <= '0;
    else        ckv_reset <= {ckv_reset[0], 1'b1};
  end

  // --------------------------------------------------------------------------
  // Blocks
  // --------------------------------------------------------------------------

  logic              cal_override, cal_coarse_full, cal_fine_full;
  logic [16:0][12:0] set_offset;
  logic              set_toggle, set_seen;

  cal_fsm #(.DEFAULT_SCALE(DEFAULT_SCALE)) calibration (
      .refclk, .ckv, .ref_rst_n(ref_reset[1]), .ckv_rst_n(ckv_reset[1]),
      .en, .cal_start, .ch_user, .ch, .cal_override, .cal_coarse_full, .cal_fine_full,
      .set_offset, .set_toggle, .set_seen, .cal_done, .cal_error, .scale_low,
      .scale_high, .scale_mid
  );

  mod_mapper mapper (
      .clk(ckv), .rst_n(ckv_reset[1]), .mod, .set_offset, .set_toggle, .set_seen,
      .cal_override, .cal_coarse_full, .cal_fine_full, .ct, .ft
  );

endmodule
