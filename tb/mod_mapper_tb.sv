// ============================================================================
// mod_mapper_tb.sv : self-checking testbench of the modulation mapper
// ============================================================================

`timescale 1ps / 1fs

module mod_mapper_tb;

  localparam int LATENCY = 8;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic signed [9:0]  mod = '0;
  logic        [11:0] scale = 12'd1363;
  logic [16:0][12:0]  set_offset = '0;
  logic               set_toggle = 1'b0;
  logic               set_seen;
  logic               cal_override = 1'b0;
  logic               cal_coarse_full = 1'b0;
  logic               cal_fine_full = 1'b0;
  logic        [14:0] ct;
  logic        [63:0] ft;

  int failures = 0;
  int checks = 0;

  // A centre moved from its place puts the first offset at the top of the
  // codes' range, 511, or the last at its bottom, -512; every offset that a
  // calibrated scale gives lies within that range.
  int shift = 0;

  mod_mapper dut (
      .clk, .rst_n, .mod, .set_offset, .set_toggle, .set_seen, .cal_override,
      .cal_coarse_full, .cal_fine_full, .ct, .ft
  );

  always #1500 clk = ~clk;

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------

  function automatic int threshold(int k, int scale_q6);
    return (k * scale_q6 + 32) / 64;
  endfunction

  task automatic expect_units(input int scale_q6, input int code, output int coarse, output int fine);
    int centre, top, units;
    centre = (15 * scale_q6 + 64 * 64 + 64) / 128 + shift;
    top    = threshold(15, scale_q6) + 64;
    units  = centre - code;
    if (units < 0) units = 0;
    if (units > top) units = top;
    coarse = 0;
    for (int k = 1; k <= 15; k++) if (threshold(k, scale_q6) <= units) coarse = k;
    fine = units - threshold(coarse, scale_q6);
    if (fine > 64) fine = 64;
  endtask

  function automatic int ones(logic [63:0] lines);
    int count = 0;
    for (int i = 0; i < 64; i++) count += lines[i];
    return count;
  endfunction

  // The reference domain changes the set whole and flips the toggle on the
  // same edge.
  task automatic fill_set(input int scale_q6);
    int centre;
    centre = (15 * scale_q6 + 64 * 64 + 64) / 128 + shift;
    for (int k = 0; k < 16; k++) set_offset[k] = 13'(centre - threshold(k, scale_q6));
    set_offset[16] = 13'(centre - threshold(15, scale_q6) - 64);
  endtask

  task automatic toggle_set(input int scale_q6);
    @(negedge clk);
    fill_set(scale_q6);
    set_toggle = ~set_toggle;
  endtask

  // A set on the move: a third of the thresholds change before a ckv edge,
  // a third just after it and the rest just after the next, as wires of
  // unequal delay would bring them within the two periods that the
  // crossing's constraint allows. The toggle, whose path is held to one
  // period, is caught at the first edge or, as a synchroniser may resolve,
  // at the next.
  task automatic toggle_set_skewed(input int scale_q6, input bit late);
    logic [16:0][12:0] old_set, new_set;
    old_set = set_offset;
    fill_set(scale_q6);
    new_set    = set_offset;
    set_offset = old_set;
    @(negedge clk);
    for (int k = 0; k < 6; k++) set_offset[k] = new_set[k];
    if (!late) set_toggle = ~set_toggle;
    @(posedge clk);
    #1;
    for (int k = 6; k < 12; k++) set_offset[k] = new_set[k];
    if (late) set_toggle = ~set_toggle;
    @(posedge clk);
    #1;
    set_offset = new_set;
  endtask

  // While a new set arrives, every output must be the old set's mapping or
  // the new one's, never a mixture.
  task automatic check_handover(input int from_q6, input int to_q6, input int code, input bit late);
    int old_coarse, old_fine, new_coarse, new_fine, seen_coarse, seen_fine;
    hand_over(from_q6);
    mod = 10'(code);
    repeat (LATENCY + 1) @(negedge clk);
    expect_units(from_q6, code, old_coarse, old_fine);
    expect_units(to_q6, code, new_coarse, new_fine);
    toggle_set_skewed(to_q6, late);
    repeat (LATENCY + 8) begin
      @(negedge clk);
      checks++;
      seen_coarse = ones({49'b0, ct});
      seen_fine   = ones(ft);
      if (!(thermometer({49'b0, ct}, old_coarse) && thermometer(ft, old_fine)) &&
          !(thermometer({49'b0, ct}, new_coarse) && thermometer(ft, new_fine))) begin
        failures++;
        if (failures <= 10)
          $display("FAIL handover %0d to %0d, mod %0d: ct %0d ft %0d, expected %0d/%0d or %0d/%0d",
                   from_q6, to_q6, code, seen_coarse, seen_fine, old_coarse, old_fine, new_coarse, new_fine);
      end
    end
  endtask

  // threshold set of a Q6.6 scale, handed over on a toggle
  task automatic hand_over(input int scale_q6);
    toggle_set(scale_q6);
    // two synchronising registers, the taken toggle, the load
    repeat (5) @(negedge clk);
    if (set_seen !== set_toggle) begin
      failures++;
      $display("FAIL handover: set_seen did not follow set_toggle");
    end
  endtask

  function automatic bit thermometer(logic [63:0] lines, int count);
    for (int i = 0; i < 64; i++) if (lines[i] !== (i < count)) return 1'b0;
    return 1'b1;
  endfunction

  task automatic check(string what, int coarse, int fine);
    checks++;
    if (!thermometer({49'b0, ct}, coarse) || !thermometer(ft, fine)) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s: scale %0d mod %0d: ct %0d ft %0d, expected %0d and %0d",
                 what, scale, mod, ones({49'b0, ct}), ones(ft), coarse, fine);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int scales [5] = '{768, 1024, 1363, 1818, 2560};
  int codes_override [3] = '{-512, 0, 511};
  int shifts [2] = '{319, -321};

  initial begin
    int coarse, fine;

    // the default scale's set, as the reference domain holds it after reset
    fill_set(1363);
    #4000 rst_n = 1'b1;
    if ($isunknown({ct, ft}) || ct != 0 || ft != 0) begin
      failures++;
      $display("FAIL reset: outputs not zero");
    end

    // the set held after reset, before any handover
    for (int code = -512; code < 512; code += 7) begin
      mod = 10'(code);
      repeat (LATENCY + 1) @(negedge clk);
      expect_units(1363, code, coarse, fine);
      check("first set", coarse, fine);
    end

    foreach (scales[s]) begin
      scale = 12'(scales[s]);
      hand_over(scales[s]);
      repeat (2) @(negedge clk);
      for (int code = -512; code < 512; code++) begin
        mod = 10'(code);
        repeat (LATENCY + 1) @(negedge clk);
        expect_units(scales[s], code, coarse, fine);
        check("map", coarse, fine);
      end
    end

    scale = 12'(1363);
    foreach (shifts[s]) begin
      shift = shifts[s];
      hand_over(1363);
      repeat (2) @(negedge clk);
      for (int code = -512; code < 512; code += 3) begin
        mod = 10'(code);
        repeat (LATENCY + 1) @(negedge clk);
        expect_units(1363, code, coarse, fine);
        check("shifted", coarse, fine);
      end
    end
    shift = 0;

    // a new set while mod stays, across the whole range and both ways
    for (int code = -512; code < 512; code += 2) begin
      check_handover(1363, 2000, code, code % 4 == 0);
      check_handover(2000, 1363, code, code % 4 != 0);
    end

    // the calibration's override, each bank whole, whatever mod is
    cal_override = 1'b1;
    for (int c = 0; c <= 1; c++) begin
      for (int f = 0; f <= 1; f++) begin
        cal_coarse_full = c[0];
        cal_fine_full   = f[0];
        foreach (codes_override[i]) begin
          mod = 10'(codes_override[i]);
          repeat (LATENCY + 1) @(negedge clk);
          check("override", 15 * c, 64 * f);
        end
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
