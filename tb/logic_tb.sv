// ============================================================================
// logic_tb.sv : self-checking testbench of the logic around the model
// ============================================================================

`timescale 1ps / 1fs

module logic_tb;

  localparam real REF_HALF_PS  = 1.0e12 / 26.0e6 / 2.0;
  localparam real MS           = 1.0e9;
  localparam real US           = 1.0e6;
  localparam real GAIN_LIMIT   = 0.005;   // scale against coarse unit over fine unit
  localparam real CURVE_LIMIT  = 1.0e-4;  // scale(ch) against the quadratic
  localparam int  DEFAULT      = 1363;
  localparam int  OPEN         = 3;       // cal_fsm state with a window open

  logic              refclk = 1'b0;
  logic              rst_n = 1'b1;
  logic              en = 1'b0;
  logic              cal_start = 1'b0;
  logic        [5:0] ch_user = '0;
  logic signed [9:0] mod = '0;
  logic        [5:0] ch;
  logic       [14:0] ct;
  logic       [63:0] ft;
  logic              cal_done, cal_error;
  logic       [11:0] scale_low, scale_high, scale_mid;
  logic              ckv_model, ckv;
  logic              ckv_pass = 1'b1;

  always #(REF_HALF_PS) refclk = ~refclk;

  // the bench cuts ckv for its dead and stopped oscillator cases
  assign ckv = ckv_model & ckv_pass;

  dco_model model (.en, .ch, .ct, .ft, .ckv(ckv_model));

  dco_logic dut (
      .refclk, .ckv, .rst_n, .en, .cal_start, .ch_user, .mod, .ch, .ct, .ft,
      .cal_done, .cal_error, .scale_low, .scale_high, .scale_mid
  );

  // ==========================================================================
  // Bookkeeping
  // ==========================================================================

  int    failures = 0;
  int    checks = 0;
  string missed [$];
  string current = "";

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s: %s (at %0.3f ms)", current, what, $realtime / MS);
      if (missed.size() == 0 || missed[$] != current) missed.push_back(current);
    end
  endtask

  task automatic begin_case(input string name);
    current = name;
    $display("case %s at %0.3f ms", name, $realtime / MS);
  endtask

  // ==========================================================================
  // Model parameters
  // ==========================================================================

  real saved_c0, saved_startup;
  real saved_fine [64];

  task automatic save_model();
    saved_c0      = model.c0;
    saved_startup = model.startup;
    for (int k = 0; k < 64; k++) saved_fine[k] = model.fine[k];
  endtask

  task automatic restore_model();
    model.c0      = saved_c0;
    model.startup = saved_startup;
    for (int k = 0; k < 64; k++) model.fine[k] = saved_fine[k];
    -> model.retune;
  endtask

  task automatic scale_fine(input real factor);
    for (int k = 0; k < 64; k++) model.fine[k] = saved_fine[k] * factor;
    -> model.retune;
  endtask

  function automatic real ratio(input int channel);
    return model.coarse / model.fine[channel];
  endfunction

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic reset_logic();
    en        = 1'b0;
    cal_start = 1'b0;
    ckv_pass  = 1'b1;
    #(10 * US);
    rst_n = 1'b0;
    #(200_000);
    rst_n = 1'b1;
    #(200_000);
  endtask

  task automatic request();
    cal_start = 1'b1;
    #(200_000);
    cal_start = 1'b0;
  endtask

  task automatic wait_done(input real limit_ps, output bit done);
    real stop;
    stop = $realtime + limit_ps;
    done = 1'b0;
    while (!done && $realtime < stop) begin
      #(1 * US);
      done = cal_done === 1'b1;
    end
  endtask

  task automatic wait_state(input int state, input int window, input int point, input real limit_ps);
    real stop;
    stop = $realtime + limit_ps;
    while ($realtime < stop && !(dut.calibration.state == state &&
                                 dut.calibration.window == window &&
                                 dut.calibration.point == point))
      #(5 * US);
  endtask

  // ==========================================================================
  // Expected results
  // ==========================================================================

  function automatic bit scale_good(input logic [11:0] word, input real target);
    real value;
    value = word / 64.0;
    return (value / target - 1.0) <= GAIN_LIMIT && (1.0 - value / target) <= GAIN_LIMIT;
  endfunction

  // quadratic through the scales calibrated at channels 0, 32 and 63, Q6.16
  function automatic real interpolated(input int channel);
    real first, middle, last, slope, bend;
    first  = dut.calibration.scale_point[0] / 65536.0;
    middle = dut.calibration.scale_point[1] / 65536.0;
    last   = dut.calibration.scale_point[2] / 65536.0;
    if (dut.calibration.failed)
      return DEFAULT / 64.0;
    slope = (middle - first) / 32.0;
    bend  = ((last - middle) / 31.0 - slope) / 63.0;
    return first + slope * channel + bend * channel * (channel - 32);
  endfunction

  function automatic int signed_offset(input int k);
    return $signed(dut.mapper.offset[k]);
  endfunction

  task automatic expect_units(input real scale, input int code, output int coarse, output int fine);
    int centre, units, top;
    int threshold [16];
    centre = $floor((15.0 * scale + 65.0) / 2.0);
    for (int k = 0; k < 16; k++) threshold[k] = $floor(k * scale + 0.5);
    top   = threshold[15] + 64;
    units = centre - code;
    if (units < 0) units = 0;
    if (units > top) units = top;
    coarse = 0;
    for (int k = 1; k < 16; k++) if (threshold[k] <= units) coarse = k;
    fine = units - threshold[coarse];
    if (fine > 64) fine = 64;
  endtask

  function automatic bit thermometer(input logic [63:0] lines, input int count);
    for (int i = 0; i < 64; i++) if (lines[i] !== (i < count)) return 1'b0;
    return 1'b1;
  endfunction

  // the mapper serves channel ch_user with the interpolated scale
  task automatic check_channel(input string what);
    real scale, held;
    int  coarse, fine, centre, offsets_off;
    scale = interpolated(ch_user);
    held  = dut.calibration.scale_channel / 1048576.0;
    check(dut.calibration.channel_used == ch_user,
          $sformatf("%s: scale taken at channel %0d, not %0d", what, dut.calibration.channel_used, ch_user));
    check(held / scale - 1.0 < CURVE_LIMIT && 1.0 - held / scale < CURVE_LIMIT,
          $sformatf("%s: scale(%0d) %0.6f, quadratic gives %0.6f", what, ch_user, held, scale));
    centre = $floor((15.0 * scale + 65.0) / 2.0);
    offsets_off = 0;
    for (int k = 0; k < 16; k++) begin
      int offset;
      offset = centre - $floor(k * scale + 0.5);
      if (signed_offset(k) - offset > 1 || offset - signed_offset(k) > 1) offsets_off++;
    end
    check(offsets_off == 0, $sformatf("%s: %0d mapper thresholds off at channel %0d", what, offsets_off, ch_user));
    expect_units(held, mod, coarse, fine);
    check(thermometer({49'b0, ct}, coarse) && thermometer(ft, fine),
          $sformatf("%s: mod %0d gives ct %b ft %h, expected %0d and %0d", what, mod, ct, ft, coarse, fine));
  endtask

  task automatic check_refused(input string what);
    check(cal_done === 1'b1 && cal_error === 1'b1, $sformatf("%s: cal_done %b cal_error %b", what, cal_done, cal_error));
    check(scale_low == 12'(DEFAULT) && scale_mid == 12'(DEFAULT) && scale_high == 12'(DEFAULT),
          $sformatf("%s: scales %0d, %0d and %0d, default %0d", what, scale_high, scale_mid, scale_low, DEFAULT));
  endtask

  task automatic check_calibrated(input string what);
    check(cal_done === 1'b1 && cal_error === 1'b0, $sformatf("%s: cal_done %b cal_error %b", what, cal_done, cal_error));
    check(scale_good(scale_high, ratio(0)),
          $sformatf("%s: scale_high %0.4f against %0.4f", what, scale_high / 64.0, ratio(0)));
    check(scale_good(scale_mid, ratio(32)),
          $sformatf("%s: scale_mid %0.4f against %0.4f", what, scale_mid / 64.0, ratio(32)));
    check(scale_good(scale_low, ratio(63)),
          $sformatf("%s: scale_low %0.4f against %0.4f", what, scale_low / 64.0, ratio(63)));
    $display("  scale_high %0.4f (model %0.4f), scale_mid %0.4f (model %0.4f), scale_low %0.4f (model %0.4f)",
             scale_high / 64.0, ratio(0), scale_mid / 64.0, ratio(32), scale_low / 64.0, ratio(63));
  endtask

  // a handed-over set must come from a channel that was applied
  int channel_before = 0;

  always @(dut.calibration.set_toggle) begin
    if (rst_n && dut.calibration.channel_used != ch_user && dut.calibration.channel_used != channel_before)
      check(1'b0, $sformatf("set handed over for channel %0d while %0d and %0d were applied",
                            dut.calibration.channel_used, channel_before, ch_user));
  end

  // cal_done rises only once the mapper holds the set of the new scales,
  // whenever ckv runs to take it
  always @(posedge cal_done) begin
    if (rst_n && en && ckv_pass)
      check(dut.calibration.engine == 0 &&
            dut.calibration.version_used == dut.calibration.scales_version &&
            dut.calibration.set_toggle == dut.mapper.set_seen,
            "cal_done rose before the mapper held the new set");
  end

  task automatic move_channel(input int channel);
    channel_before = ch_user;
    ch_user        = 6'(channel);
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  initial begin
    bit  done;
    real start;

    #1;
    save_model();
    $display("model: scale at channel 0 %0.4f, at channel 32 %0.4f, at channel 63 %0.4f",
             ratio(0), ratio(32), ratio(63));
    reset_logic();

    // ------------------------------------------------------------------------
    begin_case("request_with_en_low");
    move_channel(0);
    request();
    #(100 * US);
    check(cal_done === 1'b0 && cal_error === 1'b0, "a calibration ran with en low");
    check(ch == ch_user, "ch overridden with en low");
    check(!dut.calibration.active, "banks overridden with en low");

    // ------------------------------------------------------------------------
    begin_case("late_enable");
    model.startup = 1.2e-3;
    en    = 1'b1;
    start = $realtime;
    wait_done(22 * MS, done);
    check(done, "no cal_done within 22 ms of en");
    check_calibrated("late start");
    check($realtime - start > 16.2 * MS, "calibration ended before the oscillator had run 15 ms");
    restore_model();
    #(1 * US);
    check_channel("after calibration");

    // ------------------------------------------------------------------------
    begin_case("channel_moves");
    begin
      static int channels [6] = '{20, 32, 45, 63, 0, 20};
      foreach (channels[i]) begin
        move_channel(channels[i]);
        #(1 * US);
        check_channel($sformatf("moved to %0d", channels[i]));
        $display("  scale(%0d) %0.4f (model %0.4f)", ch_user,
                 dut.calibration.scale_channel / 1048576.0, ratio(ch_user));
      end
    end

    // ------------------------------------------------------------------------
    begin_case("burst_enables");
    begin
      logic [11:0] low, middle, high;
      static int channels [6] = '{40, 5, 63, 0, 22, 51};
      low    = scale_low;
      middle = scale_mid;
      high   = scale_high;
      foreach (channels[i]) begin
        en = 1'b0;
        #(20 * US);
        move_channel(channels[i]);
        en = 1'b1;
        #(1_000);
        check(ch == ch_user, $sformatf("ch %0d at burst %0d, ch_user %0d", ch, i, ch_user));
        #(999_000);
        check_channel($sformatf("burst %0d", i));
        check(cal_done === 1'b1 && scale_low == low && scale_mid == middle && scale_high == high,
              "scales or cal_done lost");
        check(!dut.calibration.active, "calibration restarted by en");
        #(30 * US);
      end
    end

    // ------------------------------------------------------------------------
    // en falls in the first window, then comes in 1 ms bursts at another
    // channel: the calibration ends refused with the old scales, and no burst
    // starts it again.
    begin_case("abort_then_bursts");
    begin
      logic [11:0] low, middle, high;
      int          overridden;
      low    = scale_low;
      middle = scale_mid;
      high   = scale_high;
      request();
      wait_state(OPEN, 1, 0, 3 * MS);
      #(200 * US);
      en = 1'b0;
      #(1 * US);
      check(cal_done === 1'b1 && cal_error === 1'b1, "abort did not end the calibration");
      check(scale_low == low && scale_mid == middle && scale_high == high, "scales changed by the abort");
      move_channel(40);
      overridden = 0;
      for (int i = 0; i < 6; i++) begin
        #(20 * US);
        en = 1'b1;
        for (int step = 0; step < 100; step++) begin
          #(10 * US);
          if (ch != ch_user || dut.calibration.active) overridden++;
        end
        en = 1'b0;
      end
      check(overridden == 0, $sformatf("ch or banks overridden at %0d of 600 samples", overridden));
      check(cal_done === 1'b1 && cal_error === 1'b1, "cal_done or cal_error lost in the bursts");
      check(scale_low == low && scale_mid == middle && scale_high == high, "scales changed in the bursts");
      en = 1'b1;
      #(30 * US);
      check_channel("after the bursts");
    end

    // ------------------------------------------------------------------------
    begin_case("channel_between_samples");
    for (int i = 0; i < 12; i++) begin
      move_channel(31);
      #(2 * US);
      @(posedge ckv);
      #(i * 300);
      move_channel(32);
      #(1 * US);
      check_channel($sformatf("31 to 32, %0d ps after a ckv edge", i * 300));
    end

    // ------------------------------------------------------------------------
    begin_case("mod_past_ends");
    begin
      static int codes [8] = '{511, 400, 200, 1, 0, -1, -300, -512};
      foreach (codes[i]) begin
        mod = 10'(codes[i]);
        #(100_000);
        check_channel($sformatf("mod %0d", codes[i]));
      end
      mod = 10'sd511;
      #(100_000);
      check(ct == '0 && ft == '0, "top code leaves a unit on");
      mod = -10'sd512;
      #(100_000);
      check(ct == '1 && ft == '1, "bottom code leaves a unit off");
      mod = '0;
    end

    // ------------------------------------------------------------------------
    // A second request with a fine bank 3% stronger is cut by an en glitch
    // in its Nb window, which ends it refused with the old scales. A request
    // of 10 ns then serves it.
    begin_case("re_request");
    scale_fine(1.03);
    request();
    #(1 * US);
    check(cal_done === 1'b0, "cal_done held through a new request");

    begin_case("en_glitch");
    begin
      logic [11:0] low, middle, high;
      low    = scale_low;
      middle = scale_mid;
      high   = scale_high;
      wait_state(OPEN, 2, 0, 6 * MS);
      #(300 * US);
      check(dut.calibration.state == OPEN && dut.calibration.window == 2, "no Nb window to glitch");
      en = 1'b0;
      #(20_000);
      en = 1'b1;
      #(1 * US);
      check(cal_done === 1'b1 && cal_error === 1'b1, "the glitch did not end the calibration");
      check(scale_low == low && scale_mid == middle && scale_high == high, "scales changed by the glitch");
      check(ch == ch_user && !dut.calibration.active, "override kept after the glitch");
      #(2 * MS);
      check(!dut.calibration.active && cal_done === 1'b1, "calibration restarted after the glitch");
    end

    begin_case("short_request");
    cal_start = 1'b1;
    #(10_000);
    cal_start = 1'b0;
    #(1 * US);
    check(cal_done === 1'b0, "a 10 ns request was missed");
    wait_done(20 * MS, done);
    check(done, "no cal_done within 20 ms of a 10 ns request");
    check_calibrated("stronger fine bank");
    restore_model();

    // ------------------------------------------------------------------------
    begin_case("ckv_stall_in_window");
    request();
    wait_state(OPEN, 3, 0, 8 * MS);
    #(300 * US);
    check(dut.calibration.state == OPEN && dut.calibration.window == 3, "no Nc window to stall");
    ckv_pass = 1'b0;
    #(250_000);
    ckv_pass = 1'b1;
    wait_done(20 * MS, done);
    check(done, "no cal_done after the stall");
    check_refused("250 ns stall in the Nc window");

    // ------------------------------------------------------------------------
    begin_case("ckv_stops_mid_window");
    request();
    wait_state(OPEN, 1, 0, 3 * MS);
    #(400 * US);
    ckv_pass = 1'b0;
    wait_done(20 * US, done);
    check(done, "no cal_done within 20 us of ckv stopping");
    check_refused("stopped ckv");
    ckv_pass = 1'b1;
    check(ch == ch_user && !dut.calibration.active, "override kept after the refusal");

    // ------------------------------------------------------------------------
    begin_case("dead_ckv");
    en       = 1'b0;
    #(10 * US);
    ckv_pass = 1'b0;
    en       = 1'b1;
    start    = $realtime;
    request();
    wait_done(3 * MS, done);
    check(done, "no cal_done within 3 ms");
    check($realtime - start > 1.9 * MS, "dead ckv refused before its 2 ms");
    check_refused("dead ckv");
    ckv_pass = 1'b1;

    // ------------------------------------------------------------------------
    begin_case("dead_fine_bank");
    scale_fine(0.0);
    request();
    wait_done(14 * MS, done);
    check(done, "no cal_done");
    check_refused("dead fine bank");
    restore_model();

    begin_case("reversed_fine_bank");
    scale_fine(-1.0);
    request();
    wait_done(14 * MS, done);
    check(done, "no cal_done");
    check_refused("reversed fine bank");
    restore_model();

    begin_case("quarter_fine_bank");
    scale_fine(0.25);
    request();
    wait_done(14 * MS, done);
    check(done, "no cal_done");
    check_refused("quarter fine bank");
    restore_model();

    // ------------------------------------------------------------------------
    // 1 fF more in the tank between the two Na windows moves Na by about 50.
    // It comes at the last point, so the two scales already taken must go too.
    begin_case("na_drift");
    request();
    wait_state(OPEN, 3, 2, 16 * MS);
    model.c0 = saved_c0 + 1.0e-15;
    -> model.retune;
    wait_done(14 * MS, done);
    check(done, "no cal_done");
    check_refused("drift between the Na windows");
    restore_model();

    // ------------------------------------------------------------------------
    begin_case("reset_mid_calibration");
    request();
    wait_state(OPEN, 1, 0, 3 * MS);
    #(100 * US);
    rst_n = 1'b0;
    #(100_000);
    check(cal_done === 1'b0 && cal_error === 1'b0, "cal_done or cal_error kept through reset");
    check(scale_low == 12'(DEFAULT) && scale_mid == 12'(DEFAULT) && scale_high == 12'(DEFAULT),
          "scales not default in reset");
    check(ct == '0 && ft == '0, "bank lines not cleared in reset");
    check(ch == ch_user, "ch overridden in reset");
    rst_n = 1'b1;
    #(200 * US);
    check(cal_done === 1'b0 && !dut.calibration.active, "calibration resumed after reset");
    check_channel("after reset");

    // ------------------------------------------------------------------------
    $display("checks = %0d", checks);
    foreach (missed[i]) $display("missed case %s", missed[i]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
