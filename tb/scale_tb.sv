// ============================================================================
// scale_tb.sv : calibration arithmetic from given counts and scales
// ============================================================================
// Each line of +counts=PATH holds Na, Nb, Nc and the second Na. The counts
// are written into the count registers and the sequence is started at its
// judging step, with ckv held still, so that the arithmetic alone runs.
// Each line of +curves=PATH holds the Q6.16 scales at channels 0, 32 and 63.
// They are written into the scale registers and the sequence is started at
// its curve step, then ckv runs and scale(ch) is read at every channel.

`timescale 1ps / 1fs

module scale_tb;

  localparam real REF_HALF_PS = 1.0e12 / 26.0e6 / 2.0;
  localparam real CKV_HALF_PS = 1.0e12 / 300.0e6 / 2.0;
  localparam int  SETTLE_PS   = 2_000_000;   // channel change to a new set

  logic              refclk = 1'b0;
  logic              ckv = 1'b0;
  logic              ckv_run = 1'b0;
  logic              rst_n = 1'b1;
  logic        [5:0] ch_user = '0;
  logic [16:0][12:0] set_offset;
  logic              set_toggle;
  logic              cal_done, cal_error;
  logic              cal_override;
  logic              cal_coarse_full;
  logic              cal_fine_full;
  logic [5:0]        ch;
  logic [11:0]       scale_low, scale_high, scale_mid;

  always #(REF_HALF_PS) refclk = ~refclk;
  always #(CKV_HALF_PS) ckv = ~ckv & ckv_run;

  // the set is taken at once, so that every channel change starts the engine
  cal_fsm calibration (
      .refclk, .ckv, .ref_rst_n(rst_n), .ckv_rst_n(rst_n), .en(1'b1),
      .cal_start(1'b0), .ch_user, .ch, .cal_override, .cal_coarse_full, .cal_fine_full,
      .set_offset, .set_toggle, .set_seen(set_toggle), .cal_done, .cal_error,
      .scale_low, .scale_high, .scale_mid
  );

  task automatic fresh_start();
    rst_n = 1'b0;
    #(100_000);
    rst_n = 1'b1;
    repeat (4) @(negedge refclk);
  endtask

  // ==========================================================================
  // Scale from window counts
  // ==========================================================================

  task automatic run_counts(input string path);
    int    file, fields, cycles;
    int    na_first, nb, nc, na_second;
    bit    stored, accepted;
    logic [22:0] quotient;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    forever begin
      fields = $fscanf(file, "%d %d %d %d\n", na_first, nb, nc, na_second);
      if (fields != 4) break;

      // the counts as the windows would leave them
      fresh_start();
      calibration.na_first  = 19'(na_first);
      calibration.nb        = 19'(nb);
      calibration.nc        = 19'(nc);
      calibration.na_second = 19'(na_second);
      calibration.point     = 2'd0;
      calibration.state     = calibration.JUDGE;

      stored   = 1'b0;
      accepted = 1'b0;
      quotient = '0;
      cycles   = 0;
      while (cycles < 2000 && calibration.state != calibration.IDLE) begin
        @(posedge refclk);
        #1;
        cycles++;
        if (calibration.state == calibration.STORE) begin
          stored   = 1'b1;
          quotient = calibration.quotient[22:0];
          @(posedge refclk);
          #1;
          accepted = calibration.state == calibration.APPLY;
          break;
        end
      end
      if (cycles >= 2000) $fatal(1, "arithmetic did not finish");
      $display("result %0d %0d %0d %0d stored %0d accepted %0d quotient %0d",
               na_first, nb, nc, na_second, stored, accepted, quotient);
    end
    $fclose(file);
  endtask

  // ==========================================================================
  // scale(ch) from the three scales
  // ==========================================================================

  task automatic run_curves(input string path);
    int file, fields, cycles;
    int scale_0, scale_32, scale_63;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    forever begin
      fields = $fscanf(file, "%d %d %d\n", scale_0, scale_32, scale_63);
      if (fields != 3) break;

      ch_user = '0;
      ckv_run = 1'b1;
      fresh_start();
      calibration.scale_point[0] = 22'(scale_0);
      calibration.scale_point[1] = 22'(scale_32);
      calibration.scale_point[2] = 22'(scale_63);
      calibration.point          = 2'd2;
      calibration.state          = calibration.CURVE;

      cycles = 0;
      while (cycles < 2000 && calibration.state != calibration.IDLE) begin
        @(posedge refclk);
        #1;
        cycles++;
      end
      if (cycles >= 2000 || cal_done !== 1'b1 || cal_error !== 1'b0)
        $fatal(1, "curve through %0d %0d %0d did not finish", scale_0, scale_32, scale_63);

      // the new coefficients cross to ckv before the first channel is read
      #(SETTLE_PS);
      for (int channel = 0; channel < 64; channel++) begin
        ch_user = 6'(channel);
        #(SETTLE_PS);
        if (calibration.channel_used !== 6'(channel))
          $fatal(1, "channel %0d not taken within %0d ps", channel, SETTLE_PS);
        $display("curve %0d %0d %0d channel %0d scale %0d", scale_0, scale_32, scale_63,
                 channel, calibration.scale_channel);
      end
      ckv_run = 1'b0;
    end
    $fclose(file);
  endtask

  initial begin
    string counts, curves;
    bit    have_counts, have_curves;

    have_counts = $value$plusargs("counts=%s", counts);
    have_curves = $value$plusargs("curves=%s", curves);
    if (!have_counts && !have_curves) $fatal(1, "no +counts or +curves file");
    if (have_counts) run_counts(counts);
    if (have_curves) run_curves(curves);
    $display("done");
    $finish;
  end

endmodule
