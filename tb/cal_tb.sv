// ============================================================================
// cal_tb.sv : calibration of the model, scale and frequency per code
// ============================================================================

`timescale 1ps / 1fs

module cal_tb;

  localparam real REF_HALF_PS = 1.0e12 / 26.0e6 / 2.0;
  localparam real SCALE_ONE   = 1048576.0;   // Q10.20
  localparam int  SETTLE_PS   = 2_000_000;   // channel change to a new set
  localparam int  CODE_CYCLES = 11;          // mapper pipeline of eight periods, and three more

  logic              refclk = 1'b0;
  logic              rst_n = 1'b1;
  logic              en = 1'b0;
  logic              cal_start = 1'b0;
  logic        [5:0] ch_user = 6'd32;
  logic signed [9:0] mod = '0;
  logic        [5:0] ch;
  logic       [14:0] ct;
  logic       [63:0] ft;
  logic              ckv;
  logic              cal_done, cal_error;
  logic       [11:0] scale_low, scale_high, scale_mid;

  dco_model model (.en, .ch, .ct, .ft, .ckv);

  dco_logic logic_top (
      .refclk, .ckv, .rst_n, .en, .cal_start, .ch_user, .mod, .ch, .ct, .ft,
      .cal_done, .cal_error, .scale_low, .scale_high, .scale_mid
  );

  // Reference, edges at absolute times
  real ref_edge = 0.0;

  initial forever begin
    ref_edge = ref_edge + REF_HALF_PS;
    #(ref_edge - $realtime) refclk = ~refclk;
  end

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------

  int code, low, high;

  initial begin
    #10_000      rst_n = 1'b0;
    #90_000      rst_n = 1'b1;
    #100_000     en = 1'b1;
    #1_000_000   cal_start = 1'b1;

    fork : waiting
      wait (cal_done === 1'b1);
      begin
        #30_000_000_000;
        $display("ERROR no cal_done within 30 ms");
        $finish;
      end
    join_any
    disable waiting;

    $display("cal_error %0d", cal_error);
    $display("scale_low %0d", scale_low);
    $display("scale_high %0d", scale_high);
    $display("scale_mid %0d", scale_mid);

    // scale(ch) and the frequency of every code in range, at every channel
    for (int channel = 0; channel < 64; channel++) begin
      ch_user = 6'(channel);
      mod = '0;
      #(SETTLE_PS);
      if (logic_top.calibration.channel_used !== 6'(channel)) begin
        $display("ERROR channel %0d not taken within %0d ps", channel, SETTLE_PS);
        $finish;
      end
      $display("scale %0d %.8f", channel, logic_top.calibration.scale_channel / SCALE_ONE);

      // units on = centre - mod, from none to 15 scale(ch) + 64
      high = int'(logic_top.calibration.centre);
      low  = high - int'(15 * logic_top.calibration.scale_channel / 1048576) - 64;
      for (code = low - 2; code <= high + 2; code++) begin
        if (code < -512 || code > 511) continue;
        mod = 10'(code);
        repeat (CODE_CYCLES) @(posedge ckv);
        $display("code %0d %0d %0d %0d %.3f", channel, code, $countones(ct), $countones(ft),
                 model.freq_hz);
      end
    end

    $display("done");
    $finish;
  end

endmodule
