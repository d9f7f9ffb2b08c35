// ============================================================================
// cal_fsm.sv : three-point scale calibration and channel scale
// ============================================================================

`timescale 1ps / 1fs

module cal_fsm #(
    parameter int DEFAULT_SCALE = 1363
) (
    input  logic              refclk,
    input  logic              ckv,
    input  logic              ref_rst_n,
    input  logic              ckv_rst_n,
    input  logic              en,
    input  logic              cal_start,
    input  logic [5:0]        ch_user,
    output logic [5:0]        ch,
    output logic              cal_override,
    output logic              cal_coarse_full,
    output logic              cal_fine_full,
    output logic [16:0][12:0] set_offset,
    output logic              set_toggle,
    input  logic              set_seen,
    output logic              cal_done,
    output logic              cal_error,
    output logic [11:0]       scale_low,
    output logic [11:0]       scale_high,
    output logic [11:0]       scale_mid
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------

  localparam int WINDOW      = 26000;   // 1 ms of the 26 MHz reference
  localparam int CKV_TIMEOUT = 52000;   // 2 ms
  localparam int GUARD       = 32;      // override through both synchronisers and the mapper
  localparam int QUIET_LIMIT = 8;       // reference periods without a ckv beat
  localparam int PACE_LEAST  = 4;       // ckv edges a reference period, in a window
  localparam int ALIVE_BEATS = 63;
  localparam int DRIFT_LIMIT = 8;       // counts between the two Na windows
  localparam int MARGIN      = 64;      // counts that Nb and Nc must lie below Na
  localparam int SCALE_MIN   = 12;
  localparam int SCALE_MAX   = 40;
  localparam int FRACTION    = 16;      // quotient Q6.16
  localparam int COUNT_BITS  = 19;
  localparam int LINEAR_BITS = 32;      // Q1.30 with sign
  localparam int CURVE_BITS  = 27;      // Q0.30 with sign, |curve| < 0.03
  localparam int OVERRIDE_BITS = 3;       // override, coarse bank full, fine bank full

  localparam logic [21:0] DEFAULT_WIDE = 22'(DEFAULT_SCALE) << (FRACTION - 6);

  // threshold set of the default scale, Q6.6, as the mapper reads it:
  // offset[k] = centre - round(k scale), offset[16] = offset[15] - 64
  function automatic logic [16:0][12:0] default_set(int scale);
    logic [16:0][12:0] set;
    int centre;
    centre = (15 * scale + 64 * 64 + 64) / 128;
    for (int k = 0; k < 16; k++) set[k] = 13'(centre - (k * scale + 32) / 64);
    set[16] = 13'(centre - (15 * scale + 32) / 64 - 64);
    return set;
  endfunction

  // sequence states
  localparam logic [3:0] IDLE     = 4'd0,
                         WAIT_CKV = 4'd1,
                         APPLY    = 4'd2,
                         OPEN     = 4'd3,
                         CLOSE    = 4'd4,
                         JUDGE    = 4'd5,
                         LOAD     = 4'd6,
                         MULTIPLY = 4'd7,
                         TIMES_15 = 4'd8,
                         DIVIDE   = 4'd9,
                         STORE    = 4'd10,
                         CURVE    = 4'd11,
                         FINISH   = 4'd12,
                         SETTLE   = 4'd13;

  logic [3:0] state;

  // --------------------------------------------------------------------------
  // Crossings
  // --------------------------------------------------------------------------

  logic                   gate;             // reference: window open
  logic [1:0]             gate_sync;        // ckv
  logic                   counting;         // ckv
  logic [2:0]             gate_back_sync;   // reference
  logic                   gate_back;
  logic [COUNT_BITS-1:0]  count_ckv;        // ckv, read by the reference once stopped
  logic [COUNT_BITS-1:0]  count_read;       // reference: count_ckv, taken every period
  logic [COUNT_BITS-1:0]  count_start;      // reference: count_read as a window opens
  logic [COUNT_BITS-1:0]  count_window;     // reference
  logic [15:0]            beat;             // ckv, twisted ring
  logic [3:0]             pace_count;       // ckv
  logic [3:0]             pace_gray;        // ckv, read by the reference

  logic [OVERRIDE_BITS-1:0] bundle_want;    // reference
  logic [OVERRIDE_BITS-1:0] bundle_held;    // reference, read by ckv after the toggle
  logic                     bundle_request; // reference
  logic [1:0]               request_sync;   // ckv
  logic                     request_seen;   // ckv
  logic                     bundle_take;    // ckv
  logic                     bundle_ack;     // ckv
  logic [1:0]               ack_sync;       // reference
  logic                     applied;

  // --------------------------------------------------------------------------
  // Reference domain: synchronisers
  // --------------------------------------------------------------------------
  // en clears its synchroniser asynchronously, so a low pulse shorter than a
  // reference period still reads as en low for at least one period.
  // cal_start sets start_caught asynchronously for the same reason, and the
  // flag holds until its synchroniser has passed it on. Its reset is taken
  // on the reference, because synthesis takes one asynchronous load a
  // register, and the reference runs through the reset.

  logic [1:0] en_sync;
  logic [2:0] start_sync;
  logic       start_caught;
  logic       en_ok, start_rise;
  wire        en_clear_n = en & ref_rst_n;

  always_ff @(posedge refclk or negedge en_clear_n) begin
    if (!en_clear_n) en_sync <= '0;
    else             en_sync <= {en_sync[0], 1'b1};
  end

  always_ff @(posedge refclk or posedge cal_start) begin
    if (cal_start)                        start_caught <= 1'b1;
    else if (!ref_rst_n || start_sync[1]) start_caught <= 1'b0;
  end

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) start_sync <= '0;
    else            start_sync <= {start_sync[1:0], start_caught};
  end

  assign en_ok      = en_sync[1];
  assign start_rise = start_sync[1] & ~start_sync[2];

  // --------------------------------------------------------------------------
  // Reference domain: ckv activity
  // --------------------------------------------------------------------------
  // Each bit of a free-running twisted ring of 16 ckv registers holds each
  // level for 16 ckv periods, longer than a reference period at 340 MHz, so
  // no level is missed.

  logic [2:0] beat_sync;
  logic [3:0] quiet;
  logic [5:0] beats_seen;
  logic       dead, alive;

  assign dead  = quiet >= 4'(QUIET_LIMIT);
  assign alive = beats_seen == 6'(ALIVE_BEATS);

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      beat_sync  <= '0;
      quiet      <= 4'(QUIET_LIMIT);
      beats_seen <= '0;
    end else begin
      beat_sync <= {beat_sync[1:0], beat[15]};
      if (beat_sync[2] != beat_sync[1]) quiet <= '0;
      else if (!dead)                   quiet <= quiet + 4'd1;

      // a calibration counts its beats afresh, after an abort too
      if (state == IDLE || dead)                        beats_seen <= '0;
      else if (beat_sync[2] != beat_sync[1] && !alive) beats_seen <= beats_seen + 6'd1;
    end
  end

  // --------------------------------------------------------------------------
  // Reference domain: ckv pace
  // --------------------------------------------------------------------------
  // A Gray count of ckv edges is read every reference period. ckv gives 10 to
  // 14 edges a period over the band, so fewer than PACE_LEAST means that ckv
  // stalled. A stall of two periods spans one whole period, which then reads
  // 0 or 1 edge. The beat above needs 8 quiet periods to call ckv dead.

  logic [1:0][3:0] pace_sync;
  logic [3:0]      pace_last, pace_now, pace_before, pace_edges;
  logic            stalled;

  function automatic logic [3:0] from_gray(input logic [3:0] gray);
    return {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
  endfunction

  assign pace_now    = from_gray(pace_sync[1]);
  assign pace_before = from_gray(pace_last);
  assign pace_edges  = pace_now - pace_before;
  assign stalled     = pace_edges < 4'(PACE_LEAST);

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      pace_sync <= '0;
      pace_last <= '0;
    end else begin
      pace_sync <= {pace_sync[0], pace_gray};
      pace_last <= pace_sync[1];
    end
  end

  // --------------------------------------------------------------------------
  // Reference domain: count checks
  // --------------------------------------------------------------------------
  // A, B and C are twice Na, Nb and Nc, so that Na is the sum of its two
  // windows and no half count is lost.

  logic [COUNT_BITS-1:0] na_first, nb, nc, na_second;
  logic [19:0]           a, b, c;
  logic [20:0]           a_less_b, a_less_c;
  logic [19:0]           spread;
  logic                  drift_bad, margin_bad;

  assign a          = 20'(na_first) + 20'(na_second);
  assign b          = {nb, 1'b0};
  assign c          = {nc, 1'b0};
  assign a_less_b   = {1'b0, a} - {1'b0, b};
  assign a_less_c   = {1'b0, a} - {1'b0, c};
  assign spread     = (na_first > na_second) ? 20'(na_first - na_second) : 20'(na_second - na_first);
  assign drift_bad  = spread > 20'(DRIFT_LIMIT);
  assign margin_bad = a_less_b[20] || a_less_c[20] ||
                      a_less_b < 21'(2 * MARGIN) || a_less_c < 21'(2 * MARGIN);

  // --------------------------------------------------------------------------
  // Reference domain: arithmetic
  // --------------------------------------------------------------------------
  // scale = 64 (A^2 - B^2) C^2 / (15 (A^2 - C^2) B^2), exact to the last
  // quotient bit. Six shift-add products, then one restoring division.

  logic [2:0]  mul_step;
  logic [5:0]  mul_left;
  logic [40:0] mul_x;
  logic [81:0] mul_p;
  logic [40:0] term_first, term_second;
  logic [81:0] numerator;
  logic [4:0]  div_left;
  logic [91:0] remainder;
  logic [90:0] divisor;
  logic [27:0] quotient;
  logic        dividing_curve;

  logic [40:0] operand_x, operand_y;
  logic [41:0] mul_sum;
  logic [92:0] div_difference;
  logic        div_fits;

  // (A-B)(A+B), C^2, numerator, (A-C)(A+C), B^2, denominator
  always_comb begin
    case (mul_step)
      3'd0:    begin operand_x = 41'(a_less_b); operand_y = 41'(a) + 41'(b); end
      3'd1:    begin operand_x = 41'(c);        operand_y = 41'(c);          end
      3'd3:    begin operand_x = 41'(a_less_c); operand_y = 41'(a) + 41'(c); end
      3'd4:    begin operand_x = 41'(b);        operand_y = 41'(b);          end
      default: begin operand_x = term_first;    operand_y = term_second;     end
    endcase
  end

  assign mul_sum        = {1'b0, mul_p[81:41]} + (mul_p[0] ? {1'b0, mul_x} : 42'd0);
  assign div_difference = {1'b0, remainder} - {2'b0, divisor};
  assign div_fits       = !div_difference[92];

  // --------------------------------------------------------------------------
  // Reference domain: curve through the three scales
  // --------------------------------------------------------------------------
  // scale(ch) = s0 + d1 ch + d2 ch (ch - 32), with d1 = (s32 - s0) / 32 and
  // d2 = (32 s63 - 63 s32 + 31 s0) / (32 x 1953). The ckv side evaluates it
  // as s0 + ch (linear + ch curve), with curve = d2 and linear = d1 - 32 d2,
  // both Q.30. linear is formed from the rounded d2, so the curve meets s0
  // and s32 exactly and s63 within 1e-6.
  // The curve is taken in scale rather than in 1/scale because its worst
  // error over the three corners' model parameters is the smaller, 0.11%
  // against 0.13% (ss_cold).

  logic [21:0]                   scale_point [3];   // Q6.16 at channels 0, 32, 63
  logic signed [23:0]            rise_first, rise_second, rise_change;
  logic signed [29:0]            bend;              // 32 s63 - 63 s32 + 31 s0, Q.16
  logic [29:0]                   bend_magnitude;
  logic [26:0]                   curve_step;
  logic signed [CURVE_BITS-1:0]  curve_next;
  logic signed [LINEAR_BITS-1:0] linear_next;

  assign rise_first     = $signed({2'b0, scale_point[1]}) - $signed({2'b0, scale_point[0]});
  assign rise_second    = $signed({2'b0, scale_point[2]}) - $signed({2'b0, scale_point[1]});
  assign rise_change    = rise_second - rise_first;
  assign bend           = $signed({{6{rise_change[23]}}, rise_change} << 5) +
                          $signed({{6{rise_first[23]}}, rise_first});
  assign bend_magnitude = bend[29] ? 30'(-bend) : 30'(bend);
  assign curve_step     = 27'((quotient + 28'd1) >> 1);
  assign curve_next     = bend[29] ? -$signed(curve_step) : $signed(curve_step);
  assign linear_next    = $signed({{8{rise_first[23]}}, rise_first} << 9) -
                          $signed({{5{curve_next[CURVE_BITS-1]}}, curve_next} << 5);

  // --------------------------------------------------------------------------
  // Reference domain: engine state
  // --------------------------------------------------------------------------

  typedef enum logic [2:0] {
    E_IDLE, E_INNER, E_OUTER, E_PREPARE, E_THRESHOLDS, E_HAND
  } engine_t;

  localparam int WORD = 40;

  logic [1:0][5:0]  ch_sync;
  logic [5:0]       ch_last, ch_taken, channel_used;
  logic             ch_steady;

  engine_t          engine;
  logic [WORD-1:0]  acc, shift, product_sum;
  logic [1:0]       step, digit;
  logic [29:0]      scale_channel;
  logic [8:0]       centre;
  logic [WORD-1:0]  lane [4];
  logic [WORD-1:0]  scale_word, scale_four, half;
  logic [WORD+3:0]  fifteen;
  logic [15:0][12:0] set_work;
  logic             version_used;
  logic             engine_start;
  logic [1:0]       seen_sync;

  // --------------------------------------------------------------------------
  // Reference domain: sequence
  // --------------------------------------------------------------------------

  logic                          request;
  logic                          active;        // ch and banks overridden
  logic [1:0]                    point;         // channel 0, 32, 63
  logic [5:0]                    point_channel;
  logic [2:0]                    window;        // 0 discarded, then Na, Nb, Nc, Na
  logic [16:0]                   timer;
  logic [21:0]                   base_wide;     // channel 0 scale, Q6.16, for the engine
  logic signed [LINEAR_BITS-1:0] linear;
  logic signed [CURVE_BITS-1:0]  curve;
  logic                          scales_version; // flips whenever the three above change
  logic                          failed;         // reported with cal_done

  // The set in the mapper is the one formed from the latest scales once the
  // engine has handed it over and the mapper has answered.
  wire set_current = engine == E_IDLE && version_used == scales_version &&
                     set_toggle == seen_sync[1];

  always_comb begin
    case (point)
      2'd0:    point_channel = 6'd0;
      2'd1:    point_channel = 6'd32;
      default: point_channel = 6'd63;
    endcase
  end

  assign ch           = active ? point_channel : ch_user;
  // The gate reads shut one period after its synchroniser gives it, so the
  // count taken in that period was stable: the counter stops and its carries
  // settle within a few ckv periods of the gate's close. count_read may catch
  // a moving count while a window is open, and no one reads it then.
  assign gate_back    = gate_back_sync[2] | gate_back_sync[1];
  assign count_window = count_read - count_start;

  function automatic logic [11:0] rounded(input logic [21:0] wide);
    logic [22:0] sum;
    sum = 23'(wide) + 23'(1 << (FRACTION - 7));
    return sum[FRACTION+5:FRACTION-6];
  endfunction

  // The default set goes to the mapper before cal_done rises, as a
  // calibrated one does.
  task automatic refuse();
    scale_low  <= 12'(DEFAULT_SCALE);
    scale_high <= 12'(DEFAULT_SCALE);
    scale_mid  <= 12'(DEFAULT_SCALE);
    base_wide  <= DEFAULT_WIDE;
    linear     <= '0;
    curve      <= '0;
    failed     <= 1'b1;
    gate       <= 1'b0;
    state      <= SETTLE;
    // the engine follows any change of the three words above
    scales_version <= ~scales_version;
  endtask


  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state          <= IDLE;
      request        <= 1'b0;
      active         <= 1'b0;
      point          <= '0;
      window         <= '0;
      timer          <= '0;
      gate           <= 1'b0;
      gate_back_sync <= '0;
      count_read     <= '0;
      count_start    <= '0;
      na_first       <= '0;
      nb             <= '0;
      nc             <= '0;
      na_second      <= '0;
      scale_point[0] <= DEFAULT_WIDE;
      scale_point[1] <= DEFAULT_WIDE;
      scale_point[2] <= DEFAULT_WIDE;
      base_wide      <= DEFAULT_WIDE;
      linear         <= '0;
      curve          <= '0;
      scales_version <= 1'b0;
      mul_step       <= '0;
      mul_left       <= '0;
      mul_x          <= '0;
      mul_p          <= '0;
      term_first     <= '0;
      term_second    <= '0;
      numerator      <= '0;
      div_left       <= '0;
      remainder      <= '0;
      divisor        <= '0;
      quotient       <= '0;
      dividing_curve <= 1'b0;
      failed         <= 1'b0;
      cal_done       <= 1'b0;
      cal_error      <= 1'b0;
      scale_low      <= 12'(DEFAULT_SCALE);
      scale_high     <= 12'(DEFAULT_SCALE);
      scale_mid      <= 12'(DEFAULT_SCALE);
    end else begin
      gate_back_sync <= {gate_back_sync[1:0], gate_sync[1]};
      count_read     <= count_ckv;

      if (start_rise) begin
        request   <= 1'b1;
        failed    <= 1'b0;
        cal_done  <= 1'b0;
        cal_error <= 1'b0;
        active    <= 1'b0;
        gate      <= 1'b0;
        state     <= IDLE;
      end else if (state != IDLE && state != SETTLE && !en_ok) begin
        // An abort keeps the scales as they were, and only a new request
        // starts another calibration.
        cal_done  <= 1'b1;
        cal_error <= 1'b1;
        request   <= 1'b0;
        active    <= 1'b0;
        gate      <= 1'b0;
        state     <= IDLE;
      end else if ((dead && (state == APPLY || state == OPEN || state == CLOSE)) ||
                   (stalled && state == OPEN)) begin
        refuse();
      end else begin
        case (state)

          IDLE: begin
            if (request && en_ok) begin
              timer <= 17'(CKV_TIMEOUT);
              state <= WAIT_CKV;
            end
          end

          WAIT_CKV: begin
            if (alive) begin
              active <= 1'b1;
              point  <= '0;
              window <= '0;
              timer  <= 17'(GUARD);
              state  <= APPLY;
            end else if (timer == 0) begin
              refuse();
            end else begin
              timer <= timer - 17'd1;
            end
          end

          // guard starts once the override is taken and the last gate is shut
          APPLY: begin
            if (!applied || gate_back) begin
              timer <= 17'(GUARD);
            end else if (timer == 0) begin
              gate        <= 1'b1;
              count_start <= count_read;
              timer       <= 17'(WINDOW - 1);
              state       <= OPEN;
            end else begin
              timer <= timer - 17'd1;
            end
          end

          OPEN: begin
            if (timer == 0) begin
              gate  <= 1'b0;
              state <= CLOSE;
            end else begin
              timer <= timer - 17'd1;
            end
          end

          // once the gate is seen shut here, the ckv count has stopped and
          // its carries have settled
          CLOSE: begin
            if (!gate_back) begin
              case (window)
                3'd1:    na_first  <= count_window;
                3'd2:    nb        <= count_window;
                3'd3:    nc        <= count_window;
                3'd4:    na_second <= count_window;
                default: ;
              endcase
              timer <= 17'(GUARD);
              if (window == 3'd4) begin
                state <= JUDGE;
              end else begin
                window <= window + 3'd1;
                state  <= APPLY;
              end
            end
          end

          JUDGE: begin
            mul_step <= '0;
            if (drift_bad || margin_bad) refuse();
            else                         state <= LOAD;
          end

          LOAD: begin
            mul_x    <= operand_x;
            mul_p    <= {41'd0, operand_y};
            mul_left <= 6'd41;
            state    <= MULTIPLY;
          end

          MULTIPLY: begin
            if (mul_left != 0) begin
              mul_p    <= {mul_sum, mul_p[40:1]};
              mul_left <= mul_left - 6'd1;
            end else begin
              case (mul_step)
                3'd0, 3'd3: term_first  <= mul_p[40:0];
                3'd1, 3'd4: term_second <= mul_p[40:0];
                3'd2:       numerator   <= mul_p;
                default:    ;
              endcase
              mul_step <= mul_step + 3'd1;
              if (mul_step == 3'd5) begin
                remainder <= 92'(mul_p) << 4;
                divisor   <= 91'(mul_p);
                state     <= TIMES_15;
              end else begin
                state <= LOAD;
              end
            end
          end

          // divisor 15 x denominator, first quotient bit worth 64
          TIMES_15: begin
            divisor        <= 91'(div_difference) << 6;
            remainder      <= 92'(numerator) << 6;
            quotient       <= '0;
            div_left       <= 5'd23;
            dividing_curve <= 1'b0;
            state          <= DIVIDE;
          end

          DIVIDE: begin
            if (div_left != 0) begin
              remainder <= (div_fits ? div_difference[91:0] : remainder) << 1;
              quotient  <= {quotient[26:0], div_fits};
              div_left  <= div_left - 5'd1;
            end else begin
              state <= dividing_curve ? FINISH : STORE;
            end
          end

          STORE: begin
            if (quotient[22] ||
                quotient[21:0] < 22'(SCALE_MIN << FRACTION) ||
                quotient[21:0] > 22'(SCALE_MAX << FRACTION)) begin
              refuse();
            end else begin
              scale_point[point] <= quotient[21:0];
              if (point != 2'd2) begin
                point  <= point + 2'd1;
                window <= '0;
                timer  <= 17'(GUARD);
                state  <= APPLY;
              end else begin
                state <= CURVE;
              end
            end
          end

          // |d2| = |bend| / (32 x 1953), quotient Q0.31
          CURVE: begin
            remainder      <= 92'(bend_magnitude);
            divisor        <= 91'(1953) << 17;
            quotient       <= '0;
            div_left       <= 5'd28;
            dividing_curve <= 1'b1;
            state          <= DIVIDE;
          end

          FINISH: begin
            curve      <= curve_next;
            linear     <= linear_next;
            base_wide  <= scale_point[0];
            scales_version <= ~scales_version;
            scale_high <= rounded(scale_point[0]);
            scale_mid  <= rounded(scale_point[1]);
            scale_low  <= rounded(scale_point[2]);
            state      <= SETTLE;
          end

          // The override holds until the mapper has the new set. A stopped
          // ckv cannot take it, and takes it once it runs again.
          SETTLE: begin
            if (set_current || dead || !en_ok) begin
              cal_done  <= 1'b1;
              cal_error <= failed;
              request   <= 1'b0;
              active    <= 1'b0;
              state     <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reference domain: override bundle to ckv
  // --------------------------------------------------------------------------
  // Hold then sample: the held bundle changes only when the last toggle has
  // come back, and the ckv side reads it only after the toggle has crossed.

  // Nb is counted with the coarse bank full, Nc with the fine bank full.
  assign bundle_want = {active, active && window == 3'd2, active && window == 3'd3};

  assign applied = bundle_held == bundle_want && bundle_request == ack_sync[1];

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bundle_held    <= '0;
      bundle_request <= 1'b0;
      ack_sync       <= '0;
    end else begin
      ack_sync <= {ack_sync[0], bundle_ack};
      if (bundle_request == ack_sync[1] && bundle_held != bundle_want) begin
        bundle_held    <= bundle_want;
        bundle_request <= ~bundle_request;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reference domain: scale(ch), thresholds and centre
  // --------------------------------------------------------------------------
  // Each bit of ch_user crosses on its own, so a code is taken only after it
  // has read the same for two reference periods. Then, in Q10.30 words of
  // 40 bits:
  //   inner        = linear + ch x curve
  //   scale(ch)    = scale_0 + ch x inner, kept as Q10.20
  //   centre       = floor((15 scale(ch) + 65) / 2)
  //   threshold[k] = floor(k scale(ch) + 1/2)
  //   offset[k]    = centre - threshold[k], offset[16] = offset[15] - 64
  // Each product takes two bits of ch a period, and four thresholds are
  // formed side by side, so the set is handed over 12 periods after the
  // engine starts. The engine runs on the reference, whose 38 ns period holds
  // a 40-bit sum of three words at the slow corner. The set is formed in
  // set_work and handed over whole, with the toggle, into set_offset, which
  // the mapper reads as it stands.


  assign digit        = channel_used[2*step +: 2];
  assign product_sum  = acc + (digit[0] ? shift : '0) + (digit[1] ? {shift[WORD-2:0], 1'b0} : '0);
  assign scale_word   = {scale_channel, 10'd0};
  assign scale_four   = {scale_channel[27:0], 12'd0};
  assign half         = WORD'(1) << 29;
  assign fifteen      = {scale_word, 4'd0} - {4'd0, scale_word} + ((WORD + 4)'(65) << 30);
  assign engine_start = engine == E_IDLE && set_toggle == seen_sync[1] &&
                        (scales_version != version_used || ch_taken != channel_used);

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ch_sync       <= '0;
      ch_last       <= '0;
      ch_steady     <= 1'b0;
      ch_taken      <= '0;
      seen_sync     <= '0;
      engine        <= E_IDLE;
      acc           <= '0;
      shift         <= '0;
      step          <= '0;
      scale_channel <= {4'd0, DEFAULT_WIDE, 4'd0};
      centre        <= '0;
      for (int j = 0; j < 4; j++) lane[j] <= '0;
      version_used  <= 1'b0;
      channel_used  <= '0;
      set_work      <= '0;
      set_offset    <= default_set(DEFAULT_SCALE);
      set_toggle    <= 1'b0;
    end else begin
      // channel
      ch_sync <= {ch_sync[0], ch_user};
      ch_last <= ch_sync[1];
      if (ch_sync[1] != ch_last) ch_steady <= 1'b0;
      else if (!ch_steady)       ch_steady <= 1'b1;
      else                       ch_taken  <= ch_last;

      seen_sync <= {seen_sync[0], set_seen};

      case (engine)

        E_IDLE: begin
          if (engine_start) begin
            channel_used <= ch_taken;
            version_used <= scales_version;
            acc          <= {{(WORD - LINEAR_BITS){linear[LINEAR_BITS-1]}}, linear};
            shift        <= {{(WORD - CURVE_BITS){curve[CURVE_BITS-1]}}, curve};
            step         <= '0;
            engine       <= E_INNER;
          end
        end

        E_INNER: begin
          step <= step + 2'd1;
          if (step == 2'd2) begin
            acc    <= {4'd0, base_wide, 14'd0};
            shift  <= product_sum;
            step   <= '0;
            engine <= E_OUTER;
          end else begin
            acc   <= product_sum;
            shift <= shift << 2;
          end
        end

        E_OUTER: begin
          acc   <= product_sum;
          shift <= shift << 2;
          step  <= step + 2'd1;
          if (step == 2'd2) begin
            scale_channel <= product_sum[WORD-1:10];
            engine        <= E_PREPARE;
          end
        end

        // lane j starts at j scale(ch) + 1/2 and steps by 4 scale(ch)
        E_PREPARE: begin
          centre  <= fifteen[39:31];
          lane[0] <= half;
          lane[1] <= scale_word + half;
          lane[2] <= (scale_word << 1) + half;
          lane[3] <= scale_word + (scale_word << 1) + half;
          step    <= '0;
          engine  <= E_THRESHOLDS;
        end

        E_THRESHOLDS: begin
          for (int j = 0; j < 4; j++) begin
            set_work[4*step+j] <= 13'(centre) - 13'(lane[j][WORD-1:30]);
            lane[j]            <= lane[j] + scale_four;
          end
          step <= step + 2'd1;
          if (step == 2'd3) engine <= E_HAND;
        end

        // the whole set and the toggle on one edge; the top of the fine
        // range lies 64 units above the last coarse threshold
        E_HAND: begin
          set_offset <= {set_work[15] - 13'd64, set_work};
          set_toggle <= ~set_toggle;
          engine     <= E_IDLE;
        end

        default: engine <= E_IDLE;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // ckv domain
  // --------------------------------------------------------------------------
  // Every ckv register sits in one always_ff, because each process woken at
  // 300 MHz costs the event-driven testbench more than its logic does. The
  // window counter is never cleared: the reference domain takes the
  // difference of its readings. It counts in 4-bit digits, each taking its
  // carry one period late, which keeps every path at a few gates for
  // 340 MHz at the slow corner. The carries settle within five periods of
  // the gate's close, long before the reference sees it shut.

  logic [4:0][3:0] count_digit, count_digit_next;
  logic [3:0]      count_carry, count_carry_next;
  logic [4:0]      count_step;

  // digit i steps on the carry of digit i - 1, registered
  assign count_step = {count_carry, counting};
  for (genvar i = 0; i < 5; i++) begin : digits
    assign count_digit_next[i] = count_digit[i] + {3'd0, count_step[i]};
    if (i < 4) begin : carry
      assign count_carry_next[i] = count_step[i] & (count_digit[i] == 4'hf);
    end
  end

  assign count_ckv = COUNT_BITS'(count_digit);

  always_ff @(posedge ckv or negedge ckv_rst_n) begin
    if (!ckv_rst_n) begin
      gate_sync       <= '0;
      counting        <= 1'b0;
      count_digit     <= '0;
      count_carry     <= '0;
      beat            <= '0;
      pace_count      <= '0;
      pace_gray       <= '0;
      request_sync    <= '0;
      request_seen    <= 1'b0;
      bundle_take     <= 1'b0;
      bundle_ack      <= 1'b0;
      cal_override    <= 1'b0;
      cal_coarse_full <= 1'b0;
      cal_fine_full   <= 1'b0;
    end else begin
      // window counter and activity beat
      gate_sync   <= {gate_sync[0], gate};
      counting    <= gate_sync[1];
      count_digit <= count_digit_next;
      count_carry <= count_carry_next;
      beat        <= {beat[14:0], ~beat[15]};
      pace_count  <= pace_count + 4'd1;
      pace_gray   <= pace_count ^ (pace_count >> 1);

      // override bundle from the reference domain: the toggle is seen, then
      // taken from a register of its own, then answered
      request_sync <= {request_sync[0], bundle_request};
      request_seen <= request_sync[1];
      bundle_take  <= request_sync[1] != request_seen;
      if (bundle_take) begin
        bundle_ack <= request_seen;
        {cal_override, cal_coarse_full, cal_fine_full} <= bundle_held;
      end
    end
  end

endmodule
