// ============================================================================
// mod_mapper.sv : modulation code to coarse and fine thermometer lines
// ============================================================================

`timescale 1ps / 1fs

module mod_mapper (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [9:0]  mod,
    input  logic [16:0][12:0]  set_offset,       // reference domain, read as it stands
    input  logic               set_toggle,       // reference domain, crosses here
    output logic               set_seen,
    input  logic               cal_override,     // the calibration holds the banks
    input  logic               cal_coarse_full,  // every coarse unit on, else none
    input  logic               cal_fine_full,    // every fine unit on, else none
    output logic        [14:0] ct,
    output logic        [63:0] ft
);

  localparam int COARSE = 15;
  localparam int FINE   = 64;
  localparam int WIDE   = 13;
  localparam int EDGES  = COARSE + 2;        // thresholds 0 to 15 and the top
  localparam int PAIRS  = 8;                 // thresholds selected two at a time
  localparam int HALF   = 9;                 // edges below it read mod, the rest its inverse

  // --------------------------------------------------------------------------
  // Threshold set
  // --------------------------------------------------------------------------
  // Unit count u = centre - mod, so a positive mod removes capacitance and
  // raises the frequency. offset[k] = centre - threshold[k] turns each
  // comparison u >= threshold[k] into mod <= offset[k]. offset[16] is the top,
  // where both banks are full.
  // The reference domain holds the set in its own registers, changes it
  // whole on one reference edge and flips the toggle on that edge. Stages 1
  // and 2 read it there. A path from the set is held to two ckv periods, so
  // only the first two ckv edges after a change, A and A + 1, can catch the
  // set on the move: they spoil the comparisons of samples A and A + 1 and
  // the subtractions of samples A - 1 and A. The toggle's own path is held to
  // one period, and it crosses by two registers, so it is seen to have moved
  // two or three periods after A. Then the samples entering stages 2 to 5
  // are marked, which takes in A - 1 to A + 1 either way. Stage 6 keeps its
  // last word in place of a marked sample, so the lines hold for up to four
  // periods and every output comes from one whole set.

  logic [COARSE:0][WIDE-1:0]  offset;
  logic [WIDE-1:0]            offset_top;
  logic [EDGES-1:0][WIDE-1:0] edge_value;

  assign {offset_top, offset} = set_offset;
  assign edge_value           = set_offset;

  logic [1:0] toggle_sync;
  logic       toggle_taken, moved;

  assign moved = toggle_sync[1] != toggle_taken;

  // --------------------------------------------------------------------------
  // Stage words
  // --------------------------------------------------------------------------
  // Eight stages, so the lines follow mod by eight ckv periods. Each holds
  // about three gates, because at the slow library corner (ss, -40 C, 1.60 V)
  // a gate takes about 0.4 ns and ckv leaves about 1.5 ns of logic in its
  // 2.94 ns period. The suffix of a name is the stage whose register holds it.

  localparam int PART_BITS = 5;
  localparam int DIFF_BITS = 10;
  localparam int LINE_BITS = 7 + 8 + 7;      // a > j, a == j, b > m

  logic signed [9:0]               mod_0;
  logic [9:0]                      mod_inverse_0;

  logic [EDGES-1:0][PART_BITS-1:0] parts_1, parts_next;
  logic [3:0][5:0]                 mod_low_1;        // ~mod[5:0] twice, then mod[5:0] twice
  logic                            override_1, coarse_full_1, fine_full_1;

  logic [EDGES-1:0]                passed_2, passed_next;
  logic [COARSE:0][DIFF_BITS-1:0]  diff_2, diff_next;
  logic                            override_2, coarse_full_2, fine_full_2, marked_2;

  logic [PAIRS-1:0][5:0]           pair_fine_3, pair_fine_next;
  logic [PAIRS-1:0]                pair_valid_3, pair_valid_next;
  logic [14:0]                     coarse_3, coarse_4, coarse_5, coarse_6, coarse_next;
  logic                            full_3, full_4, full_5, full_6, full_next;
  logic                            empty_3, empty_4, empty_5, empty_6, empty_next;
  logic                            marked_3, marked_4, marked_5;

  logic [PAIRS-1:0][LINE_BITS-1:0] pair_lines_4, pair_lines_next;

  logic [PAIRS/2-1:0][LINE_BITS-1:0] quad_lines_5, quad_lines_next;

  logic [LINE_BITS-1:0]            lines_6, lines_next;

  logic [63:0]                     ft_next;

  localparam int STAGE_1 = EDGES * PART_BITS + 4 * 6 + 3;
  localparam int STAGE_2 = EDGES + (COARSE + 1) * DIFF_BITS + 3 + 1;
  localparam int STAGE_3 = PAIRS * 6 + PAIRS + 15 + 3;
  localparam int STAGE_4 = PAIRS * LINE_BITS + 15 + 3;
  localparam int STAGE_5 = PAIRS / 2 * LINE_BITS + 15 + 3;
  localparam int STAGE_6 = LINE_BITS + 15 + 2;

  logic [STAGE_1-1:0] stage_1;
  logic [STAGE_2-1:0] stage_2;
  logic [STAGE_3-1:0] stage_3;
  logic [STAGE_4-1:0] stage_4;
  logic [STAGE_5-1:0] stage_5;
  logic [STAGE_6-1:0] stage_6;

  assign {parts_1, mod_low_1, override_1, coarse_full_1, fine_full_1}            = stage_1;
  assign {passed_2, diff_2, override_2, coarse_full_2, fine_full_2, marked_2}     = stage_2;
  assign {pair_fine_3, pair_valid_3, coarse_3, full_3, empty_3, marked_3}         = stage_3;
  assign {pair_lines_4, coarse_4, full_4, empty_4, marked_4}                      = stage_4;
  assign {quad_lines_5, coarse_5, full_5, empty_5, marked_5}                      = stage_5;
  assign {lines_6, coarse_6, full_6, empty_6}                                     = stage_6;

  // --------------------------------------------------------------------------
  // Stage 1: compare in parts
  // --------------------------------------------------------------------------
  // mod <= offset[k] is compared on ten bits, as unsigned words with the sign
  // bit inverted, in parts of 3, 3 and 4 bits: less and equal for each upper
  // part, less or equal for the lowest, which is formed from two 2-bit parts.
  // Every offset lies within the codes' ten bits: the scales that the
  // calibration accepts, 12 to 40, and the quadratic between them, 8.6 to
  // 43.3, put every offset within 360 of zero. Half of the edges take mod
  // from its inverted register, which halves the load on each register bit.
  // part bits: 4 less_a, 3 equal_a, 2 less_b, 1 equal_b, 0 within_c

  logic [9:0] mod_plain, mod_flipped;

  assign mod_plain   = {~mod_0[9], mod_0[8:0]};
  assign mod_flipped = {mod_inverse_0[9], ~mod_inverse_0[8:0]};

  for (genvar k = 0; k < EDGES; k++) begin : compare
    logic [9:0] a, b;
    assign a             = (k < HALF) ? mod_plain : mod_flipped;
    assign b             = {~edge_value[k][9], edge_value[k][8:0]};
    assign parts_next[k] = {
      a[9:7] < b[9:7], a[9:7] == b[9:7],
      a[6:4] < b[6:4], a[6:4] == b[6:4],
      a[3:2] < b[3:2] | a[3:2] == b[3:2] & a[1:0] <= b[1:0]
    };
  end

  // --------------------------------------------------------------------------
  // Stage 2: join the parts, and subtract the low six bits in halves
  // --------------------------------------------------------------------------
  // passed[k] is a thermometer over k, since the offsets fall with k.
  // Beside it, offset[k] - mod on the low six bits, which is the fine count
  // wherever k is the last threshold passed, as offset + ~mod + 1 in two
  // halves of three bits: the low half's sum and its carry out (no borrow),
  // and the high half's sum for a carry in of one and of zero. Stage 3 picks
  // the high half by the carry. The carry is formed here, because in stage 3
  // it drove three selects through a buffer and missed by 0.06 ns at the
  // slow corner. Each of four copies of mod's low bits serves four
  // subtractors.
  // diff bits: 9:7 low sum, 6 carry out of the low half, 5:3 high sum with a
  // carry in, 2:0 without

  for (genvar k = 0; k < EDGES; k++) begin : join_parts
    logic [PART_BITS-1:0] p;
    assign p              = parts_1[k];
    assign passed_next[k] = p[4] | p[3] & (p[2] | p[1] & p[0]);
  end

  for (genvar k = 0; k <= COARSE; k++) begin : subtract
    logic [5:0] m, o, g, t;
    logic       low_1, low_2, high_4, high_5, bare_4, bare_5;
    assign m            = (k % 4 < 2) ? mod_low_1[k%4] : ~mod_low_1[k%4];
    assign o            = offset[k][5:0];
    assign g            = o & m;
    assign t            = o ^ m;
    assign low_1        = o[0] | m[0];
    assign low_2        = g[1] | t[1] & low_1;
    assign high_4       = o[3] | m[3];
    assign high_5       = g[4] | t[4] & high_4;
    assign bare_4       = g[3];
    assign bare_5       = g[4] | t[4] & g[3];
    assign diff_next[k] = {t[2] ^ low_2, t[1] ^ low_1, ~t[0], g[2] | t[2] & low_2,
                           t[5] ^ high_5, t[4] ^ high_4, ~t[3],
                           t[5] ^ bare_5, t[4] ^ bare_4, t[3]};
  end

  // --------------------------------------------------------------------------
  // Stage 3: select within pairs
  // --------------------------------------------------------------------------
  // The fine count is offset[count] - mod, which lies in 0 to 63 whenever
  // neither end is passed, because a coarse step is below 64 fine units. The
  // thermometer's edge picks it within each pair of thresholds, and at most
  // one pair holds the edge. Below the lowest threshold both banks are off,
  // past the top both are full. The calibration's override sets each bank
  // whole.

  logic [COARSE:0]      edge_here;
  logic [COARSE:0][5:0] fine_k;

  for (genvar k = 0; k <= COARSE; k++) begin : select_edge
    if (k < COARSE) begin : below_top
      assign edge_here[k] = passed_2[k] & ~passed_2[k+1];
    end else begin : at_top
      assign edge_here[k] = passed_2[k];
    end
    assign fine_k[k] = {diff_2[k][6] ? diff_2[k][5:3] : diff_2[k][2:0], diff_2[k][9:7]};
  end

  for (genvar g = 0; g < PAIRS; g++) begin : select_pair
    assign pair_fine_next[g]  = {6{edge_here[2*g]}}   & fine_k[2*g] |
                                {6{edge_here[2*g+1]}} & fine_k[2*g+1];
    assign pair_valid_next[g] = edge_here[2*g] | edge_here[2*g+1];
  end

  for (genvar i = 0; i < COARSE; i++) begin : coarse_lines
    assign coarse_next[i] = override_2 ? coarse_full_2 : passed_2[i+1];
  end
  assign full_next  = override_2 ? fine_full_2 : passed_2[COARSE+1];
  assign empty_next = override_2 ? ~fine_full_2 : ~passed_2[0];

  // --------------------------------------------------------------------------
  // Stage 4: decode each pair
  // --------------------------------------------------------------------------
  // fine = 8 a + b. A pair without the edge gives no line.

  for (genvar g = 0; g < PAIRS; g++) begin : decode_pair
    logic [2:0] a, b;
    assign a = pair_fine_3[g][5:3];
    assign b = pair_fine_3[g][2:0];
    for (genvar j = 0; j < 7; j++) begin : above_high
      assign pair_lines_next[g][15+j] = a > 3'(j);
    end
    for (genvar j = 0; j < 8; j++) begin : at_high
      assign pair_lines_next[g][7+j] = pair_valid_3[g] & (a == 3'(j));
    end
    for (genvar m = 0; m < 7; m++) begin : above_low
      assign pair_lines_next[g][m] = b > 3'(m);
    end
  end

  // --------------------------------------------------------------------------
  // Stages 5 and 6: join the pairs in twos, then the fours
  // --------------------------------------------------------------------------

  for (genvar q = 0; q < PAIRS / 2; q++) begin : join_pairs
    assign quad_lines_next[q] = pair_lines_4[2*q] | pair_lines_4[2*q+1];
  end

  assign lines_next = quad_lines_5[0] | quad_lines_5[1] | quad_lines_5[2] | quad_lines_5[3];

  // --------------------------------------------------------------------------
  // Stage 7: thermometer lines
  // --------------------------------------------------------------------------
  // Line i is on when i < 8 a + b.

  logic [7:0] above_high_all, at_high_all, above_low_all;

  assign above_high_all = {1'b0, lines_6[21:15]};
  assign at_high_all    = lines_6[14:7];
  assign above_low_all  = {1'b0, lines_6[6:0]};

  for (genvar i = 0; i < FINE; i++) begin : fine_lines
    assign ft_next[i] = full_6 | ~empty_6 &
                        (above_high_all[i/8] | at_high_all[i/8] & above_low_all[i%8]);
  end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  // mod's registers and stage 1 have no reset: they take new values at every
  // ckv edge, and the reset's release waits two ckv edges, so they hold the
  // codes by then. Registers without reset are the faster at the slow
  // corner. The rest of the pipeline is held at zero through reset.

  // Each stage's next word is a continuous assignment, so a testbench builds
  // it only when one of its inputs moves, and each edge copies whole words.
  // Four copies of mod's low bits, each from a different signal, keep apart
  // in synthesis.

  logic [STAGE_1-1:0] stage_1_next;
  logic [STAGE_2-1:0] stage_2_next;
  logic [STAGE_3-1:0] stage_3_next;
  logic [STAGE_4-1:0] stage_4_next;
  logic [STAGE_5-1:0] stage_5_next;
  logic [STAGE_6-1:0] stage_6_next;

  assign stage_1_next = {parts_next, mod_0[5:0], ~mod_inverse_0[5:0], mod_inverse_0[5:0], ~mod_0[5:0],
                         cal_override, cal_coarse_full, cal_fine_full};
  assign stage_2_next = {passed_next, diff_next, override_1, coarse_full_1, fine_full_1, moved};
  assign stage_3_next = {pair_fine_next, pair_valid_next, coarse_next, full_next, empty_next,
                         marked_2 | moved};
  assign stage_4_next = {pair_lines_next, coarse_3, full_3, empty_3, marked_3 | moved};
  assign stage_5_next = {quad_lines_next, coarse_4, full_4, empty_4, marked_4 | moved};
  assign stage_6_next = {lines_next, coarse_5, full_5, empty_5};

  always_ff @(posedge clk) begin
    mod_0         <= mod;
    mod_inverse_0 <= ~mod;
    stage_1       <= stage_1_next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync  <= '0;
      toggle_taken <= 1'b0;
      set_seen     <= 1'b0;
      stage_2      <= '0;
      stage_3      <= '0;
      stage_4      <= '0;
      stage_5      <= '0;
      stage_6      <= '0;
      ct           <= '0;
      ft           <= '0;
    end else begin
      // threshold set: toggle seen, samples marked, then answered
      toggle_sync  <= {toggle_sync[0], set_toggle};
      toggle_taken <= toggle_sync[1];
      set_seen     <= toggle_taken;

      stage_2 <= stage_2_next;
      stage_3 <= stage_3_next;
      stage_4 <= stage_4_next;
      stage_5 <= stage_5_next;
      if (!marked_5) stage_6 <= stage_6_next;
      ct      <= coarse_6;
      ft      <= ft_next;
    end
  end

endmodule
