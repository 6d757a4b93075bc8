// Per-bit phase selection: edge loop, tap targets and one-hot tap mux enables.
module fradq_phase (
  input  logic              ck125,
  input  logic              ck250,
  input  logic              rst125_n,
  input  logic              rst250_n,
  input  logic [2:0]        mode,           // tap mode from the sequencer
  // votes
  input  logic [7:0]        data_word,      // aligned, index 0 oldest
  input  logic [7:0]        edge_word,
  input  logic              data_before,
  input  logic              word_ok,
  input  logic              ref_search,     // scan lead-in: the PRBS31 reference locks on the data
  input  logic [3:0]        dead_band,
  input  logic [3:0]        hold_limit,
  // training mean
  input  logic              mean_clear,
  input  logic              mean_run,
  input  logic              divide_start,
  // eye scan and result
  input  logic signed [2:0] scan_offset,
  input  logic signed [2:0] chosen_offset,
  input  logic              latch_trained,
  // status
  output logic              held,
  output logic              idle,
  output logic              ref_locked,
  output logic [3:0]        data_tap,
  output logic [3:0]        edge_tap,
  output logic [3:0]        trained_tap,
  // mux enables on CK250
  output logic [14:0]       sel_data,
  output logic [14:0]       sel_edge
);

  localparam logic [2:0] MODE_LOOP    = 3'd1;
  localparam logic [2:0] MODE_CENTRE  = 3'd2;
  localparam logic [2:0] MODE_SCAN    = 3'd3;
  localparam logic [2:0] MODE_TRAINED = 3'd4;
  localparam logic [2:0] MODE_TRACK   = 3'd5;

  localparam int RESET_DATA = 9;
  localparam int RESET_EDGE = 5;
  // CK125 cycles from a tap change to its first vote. For a step up the old tap last clocks on
  // RCK edge 13 after the CK125 edge that sets the pair: the enable drops at CK125 edge 8, the
  // CK250 copy at edge 12 and the tap gate's two flops at RCK edges 13 and 14. That decision, first
  // of its deserialiser word, is captured by CK250 edge 28 at the latest (word complete at 16,
  // up to 5 UI of clock path and sck, capture up to 4.5 UI later), enters the history at edge 40
  // and the aligned word at edge 56. The first vote counted comes from the word SETTLE + 1 CK125
  // cycles after the step, 64 UI for SETTLE = 7. The goal register acts before the edge that sets
  // the pair and the count starts from that edge, so the registered goals leave it unchanged.
  localparam int SETTLE     = 7;
  localparam int WINDOW     = 16;   // words a vote window
  localparam int MIN_VOTES  = 16;   // a balanced window with fewer votes does not count as a hold
  localparam int MEAN_CYCLES = 5120;

  localparam logic [1:0] DIR_NONE = 2'd0;
  localparam logic [1:0] DIR_UP   = 2'd1;
  localparam logic [1:0] DIR_DOWN = 2'd2;

  function automatic logic [14:0] onehot(input logic [3:0] tap);
    onehot = 15'd1 << tap;
  endfunction

  // Edge positions below 0 use the trailing boundary, one UI (eight taps) later.
  function automatic logic [3:0] edge_mux(input logic signed [5:0] position);
    edge_mux = position < 0 ? 4'(position + 6'sd8) : 4'(position);
  endfunction

  function automatic logic signed [5:0] clamp(input logic signed [5:0] value,
                                              input logic signed [5:0] low,
                                              input logic signed [5:0] high);
    clamp = value < low ? low : value > high ? high : value;
  endfunction

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int i = 0; i < 8; i++) ones += {3'd0, bits[i]};
  endfunction

  logic loop_on;
  assign loop_on = mode == MODE_LOOP || mode == MODE_SCAN || mode == MODE_TRACK;

  // TRAINING MEAN AND CENTRE
  // The sum of the edge-centred data tap over MEAN_CYCLES is divided by repeated subtraction.
  logic [16:0] mean_sum;
  logic [17:0] remainder;
  logic [3:0]  quotient;
  logic        dividing;
  logic [3:0]  centre, centre_new;      // edge-centred data tap after the eight-tap move
  logic signed [5:0] scan_low, scan_high;
  logic signed [5:0] edge_pos;          // edge loop position, edge tap plus 4 is the data tap

  // Each cycle adds the data tap of the edge position one cycle earlier.
  logic [3:0] mean_tap;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      mean_tap <= '0;
      mean_sum <= '0;
    end else begin
      mean_tap <= 4'(edge_pos + 6'sd4);
      if (mean_clear) mean_sum <= '0;
      else if (mean_run) mean_sum <= mean_sum + 17'(mean_tap);
    end

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      remainder <= '0;
      quotient  <= '0;
      dividing  <= 1'b0;
      centre    <= 4'(RESET_DATA);
      scan_low  <= 6'(RESET_DATA - 3);
      scan_high <= 6'(RESET_DATA + 3);
    end else if (divide_start) begin
      remainder <= {1'b0, mean_sum} + 18'(MEAN_CYCLES / 2);
      quotient  <= '0;
      dividing  <= 1'b1;
    end else if (dividing) begin
      if (remainder >= 18'(MEAN_CYCLES)) begin
        remainder <= remainder - 18'(MEAN_CYCLES);
        quotient  <= quotient + 4'd1;
      end else begin
        dividing  <= 1'b0;
        centre    <= centre_new;
        scan_low  <= clamp($signed({2'd0, centre_new}) - 6'sd3, 6'sd0, 6'sd14);
        scan_high <= clamp($signed({2'd0, centre_new}) + 6'sd3, 6'sd0, 6'sd14);
      end
    end

  assign centre_new = mean_sum < 17'(3 * MEAN_CYCLES) ? quotient + 4'd8
                    : mean_sum >= 17'(11 * MEAN_CYCLES) ? quotient - 4'd8 : quotient;

  // TRAINED TAP AND TRACKING RANGE
  logic [3:0]        trained_goal;
  logic signed [5:0] track_low, track_high;

  assign trained_goal = 4'(clamp($signed({2'd0, centre}) + 6'(chosen_offset), 6'sd0, 6'sd14));

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      trained_tap <= '0;
      track_low   <= 6'sd0;
      track_high  <= 6'sd3;
    end else if (latch_trained) begin
      trained_tap <= trained_goal;
      track_low   <= clamp($signed({2'd0, trained_goal}) - 6'sd3, 6'sd0, 6'sd14);
      track_high  <= clamp($signed({2'd0, trained_goal}) + 6'sd3, 6'sd0, 6'sd14);
    end

  logic signed [5:0] edge_low, edge_high;

  always_comb
    if (mode == MODE_TRACK) begin
      edge_low  = track_low - 6'sd4 - 6'(chosen_offset);
      edge_high = track_high - 6'sd4 - 6'(chosen_offset);
    end else if (mode == MODE_SCAN) begin
      edge_low  = $signed({2'd0, centre}) - 6'sd7;
      edge_high = $signed({2'd0, centre}) - 6'sd1;
    end else begin
      edge_low  = -6'sd4;
      edge_high = 6'sd10;
    end

  // TAP GOALS
  // The data tap follows the anchor, which stays on one tap of a hold pair (see EDGE LOOP). The
  // goals are registered, so the steppers start one cycle after the loop or the mode moves.
  // The scan keeps the data tap within three taps of the centre, because further from the
  // release tap the deserialiser's capture edge can come before a late word is complete.
  logic signed [5:0] edge_goal, data_goal, edge_goal_d, data_goal_d, anchor;
  logic signed [5:0] follow_low, follow_high, follow;
  logic signed [2:0] follow_offset;

  always_comb
    case (mode)
      MODE_SCAN: begin
        follow_offset = scan_offset;
        follow_low    = scan_low;
        follow_high   = scan_high;
      end
      MODE_TRACK: begin
        follow_offset = chosen_offset;
        follow_low    = track_low;
        follow_high   = track_high;
      end
      default: begin
        follow_offset = 3'sd0;
        follow_low    = 6'sd0;
        follow_high   = 6'sd14;
      end
    endcase

  assign follow = clamp(anchor + 6'sd4 + 6'(follow_offset), follow_low, follow_high);

  always_comb
    case (mode)
      MODE_LOOP: begin
        edge_goal_d = edge_pos;
        data_goal_d = follow;
      end
      MODE_CENTRE: begin
        edge_goal_d = $signed({2'd0, centre}) - 6'sd4;
        data_goal_d = $signed({2'd0, centre});
      end
      MODE_SCAN: begin
        edge_goal_d = edge_pos;
        data_goal_d = follow;
      end
      MODE_TRAINED: begin
        edge_goal_d = $signed({2'd0, centre}) - 6'sd4;
        data_goal_d = $signed({2'd0, trained_tap});
      end
      MODE_TRACK: begin
        edge_goal_d = edge_pos;
        data_goal_d = follow;
      end
      default: begin
        edge_goal_d = 6'(RESET_EDGE);
        data_goal_d = 6'(RESET_DATA);
      end
    endcase

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      edge_goal <= 6'(RESET_EDGE);
      data_goal <= 6'(RESET_DATA);
    end else begin
      edge_goal <= edge_goal_d;
      data_goal <= data_goal_d;
    end

  // STEPPERS
  // A step enables the neighbour for one CK125 cycle before the old tap is cleared, so both
  // are held for two CK250 cycles. The deserialiser takes each data bit's edge sample from the
  // UI before it, so no step may leave the data tap eight taps or more past the edge position.
  // The goals are a cycle old when the loop turns, so the steppers check that themselves.
  logic [3:0]        data_cur, data_next;
  logic signed [5:0] edge_cur, edge_next;
  logic              data_step, edge_step;
  logic [3:0]        data_cur_d, data_next_d;
  logic signed [5:0] edge_cur_d, edge_next_d;
  logic              data_step_d, edge_step_d;
  logic [14:0]       sel_data_125, sel_edge_125;
  logic signed [5:0] data_pos, gap;                  // data_cur less edge_cur, kept by the steps
  logic              edge_falling, data_rising;

  always_comb begin
    data_pos     = $signed({2'd0, data_cur});
    edge_falling = edge_step && edge_next < edge_cur;
    // a data step up under way, or one that may start in this cycle
    data_rising  = data_step ? data_next > data_cur : data_pos < data_goal;

    data_cur_d  = data_cur;
    data_next_d = data_next;
    data_step_d = 1'b0;
    if (data_step) data_cur_d = data_next;
    else if (data_pos > data_goal) begin
      data_next_d = data_cur - 4'd1;
      data_step_d = 1'b1;
    end else if (data_pos < data_goal && gap < (edge_falling ? 6'sd6 : 6'sd7)) begin
      data_next_d = data_cur + 4'd1;
      data_step_d = 1'b1;
    end

    edge_cur_d  = edge_cur;
    edge_next_d = edge_next;
    edge_step_d = 1'b0;
    if (edge_step) edge_cur_d = edge_next;
    else if (edge_cur < edge_goal) begin
      edge_next_d = edge_cur + 6'sd1;
      edge_step_d = 1'b1;
    end else if (edge_cur > edge_goal && gap < (data_rising ? 6'sd6 : 6'sd7)) begin
      edge_next_d = edge_cur - 6'sd1;
      edge_step_d = 1'b1;
    end
  end

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      data_cur     <= 4'(RESET_DATA);
      data_next    <= 4'(RESET_DATA);
      data_step    <= 1'b0;
      edge_cur     <= 6'(RESET_EDGE);
      edge_next    <= 6'(RESET_EDGE);
      edge_step    <= 1'b0;
      gap          <= 6'(RESET_DATA - RESET_EDGE);
      sel_data_125 <= onehot(4'(RESET_DATA));
      sel_edge_125 <= onehot(4'(RESET_EDGE));
    end else begin
      data_cur     <= data_cur_d;
      data_next    <= data_next_d;
      data_step    <= data_step_d;
      edge_cur     <= edge_cur_d;
      edge_next    <= edge_next_d;
      edge_step    <= edge_step_d;
      gap          <= gap + (data_step ? (data_next > data_cur ? 6'sd1 : -6'sd1) : 6'sd0)
                          - (edge_step ? (edge_next > edge_cur ? 6'sd1 : -6'sd1) : 6'sd0);
      sel_data_125 <= onehot(data_cur_d) | (data_step_d ? onehot(data_next_d) : 15'd0);
      sel_edge_125 <= onehot(edge_mux(edge_cur_d)) | (edge_step_d ? onehot(edge_mux(edge_next_d)) : 15'd0);
    end

  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      sel_data <= onehot(4'(RESET_DATA));
      sel_edge <= onehot(4'(RESET_EDGE));
    end else begin
      sel_data <= sel_data_125;
      sel_edge <= sel_edge_125;
    end

  assign data_tap = data_cur;
  assign edge_tap = edge_mux(edge_cur);

  // SETTLING AFTER A STEP
  logic [3:0] blank;
  logic       moving;

  assign moving = data_step || edge_step || $signed({2'd0, data_cur}) != data_goal || edge_cur != edge_goal;

  // idle is registered, so it shows a new goal two cycles after the edge that set it
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      blank <= 4'(SETTLE);
      idle  <= 1'b0;
    end else begin
      if (moving) blank <= 4'(SETTLE);
      else if (blank != 4'd0) blank <= blank - 4'd1;
      idle <= !moving && blank == 4'd0;
    end

  // PRBS31 REFERENCE
  // In the eye scan the data sampler is wrong at many points, so the votes take their bits from a
  // reference instead. It loads the received bits in the scan's lead-in, at the middle code and
  // offset 0, until REF_CLEAN words in a row follow the sequence, and then runs free. An all-zero
  // history follows the recurrence too, so it never counts as clean.
  localparam int REF_CLEAN = 4;

  logic [30:0] ref_hist;                // last 31 bits, index 30 newest
  logic [38:0] ref_stream;
  logic [7:0]  ref_word;
  logic [2:0]  ref_clean;
  logic        ref_match;

  always_comb begin
    ref_stream = {8'd0, ref_hist};
    for (int i = 0; i < 8; i++) ref_stream[31 + i] = ref_stream[3 + i] ^ ref_stream[i];
  end

  assign ref_word  = ref_stream[38:31];
  assign ref_match = ref_hist != 31'd0 && data_word == ref_word;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      ref_hist   <= '0;
      ref_clean  <= '0;
      ref_locked <= 1'b0;
    end else if (mode != MODE_SCAN) begin
      ref_hist   <= {data_word, ref_hist[30:8]};
      ref_clean  <= '0;
      ref_locked <= 1'b0;
    end else if (ref_locked) begin
      ref_hist <= ref_stream[38:8];
    end else begin
      ref_hist <= {data_word, ref_hist[30:8]};
      if (ref_search && ref_match) begin
        ref_clean <= ref_clean + 3'd1;
        if (ref_clean == 3'(REF_CLEAN - 1)) ref_locked <= 1'b1;
      end else
        ref_clean <= '0;
    end

  // VOTES
  // A transition whose edge sample equals the new bit is late (step down), the old bit early.
  logic [7:0] vote_bits, prior, transition;
  logic       vote_before, from_reference;
  logic [3:0] early_word, late_word;
  logic       word_counts;

  assign from_reference = mode == MODE_SCAN && ref_locked;
  assign vote_bits      = from_reference ? ref_word : data_word;
  assign vote_before    = from_reference ? ref_hist[30] : data_before;
  assign prior          = {vote_bits[6:0], vote_before};
  assign transition     = prior ^ vote_bits;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      early_word  <= '0;
      late_word   <= '0;
      word_counts <= 1'b0;
    end else begin
      early_word  <= ones(transition & (edge_word ^ vote_bits));
      late_word   <= ones(transition & ~(edge_word ^ vote_bits));
      word_counts <= loop_on && word_ok && blank == 4'd0 && !moving;
    end

  // VOTE WINDOW
  // Any word that cannot vote clears the partial window, so the tap holds through writes,
  // idle and the settling after a step. Words that the checker flags in the scan still vote,
  // because their votes come from the reference.
  logic [7:0]        early_sum, late_sum, early_total, late_total;
  logic signed [8:0] lead_word, lead_sum, lead_total;   // early less late votes
  logic [4:0]        words;
  logic              update;

  assign lead_word = $signed({5'd0, early_word}) - $signed({5'd0, late_word});

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      early_sum   <= '0;
      late_sum    <= '0;
      words       <= '0;
      early_total <= '0;
      late_total  <= '0;
      lead_sum    <= '0;
      lead_total  <= '0;
      update      <= 1'b0;
    end else begin
      update <= 1'b0;
      if (!word_counts || moving) begin
        early_sum <= '0;
        late_sum  <= '0;
        lead_sum  <= '0;
        words     <= '0;
      end else if (words == 5'(WINDOW - 1)) begin
        early_total <= early_sum + {4'd0, early_word};
        late_total  <= late_sum + {4'd0, late_word};
        lead_total  <= lead_sum + lead_word;
        update      <= 1'b1;
        early_sum   <= '0;
        late_sum    <= '0;
        lead_sum    <= '0;
        words       <= '0;
      end else begin
        early_sum <= early_sum + {4'd0, early_word};
        late_sum  <= late_sum + {4'd0, late_word};
        lead_sum  <= lead_sum + lead_word;
        words     <= words + 5'd1;
      end
    end

  // EDGE LOOP
  // A reversal between two neighbouring taps holds the loop at whichever of the two had the
  // weaker votes, because 125 ps taps cannot resolve the edge further. Votes pointing away from
  // the pair move at once, and votes towards the other tap move only after hold_limit updates.
  // A held loop's votes point at the other tap of its pair, so it steps there and back. The
  // anchor, which the data tap follows, therefore stays on the tap held at when the pair was
  // formed, and follows the loop again once the loop leaves the pair.
  logic              pair_on;
  logic signed [5:0] pair_anchor, pair_other;
  logic [7:0]        margin, last_margin;
  logic [1:0]        request, last_dir, hold_toward;
  logic              hold, enough, decide, stronger;
  logic [3:0]        hold_count, hold_needed;
  logic              up_ok, down_ok;

  // The totals are weighed in the cycle after the update and acted on in the next, with the
  // window's lead of early over late votes summed word by word. The totals hold until the next
  // update, and the window that follows gathers at most three words before a step clears it,
  // so no vote is lost.
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      decide   <= 1'b0;
      request  <= DIR_NONE;
      margin   <= '0;
      stronger <= 1'b0;
      enough   <= 1'b0;
    end else begin
      decide   <= update;
      request  <= lead_total > $signed({5'd0, dead_band}) ? DIR_UP
                : lead_total < -$signed({5'd0, dead_band}) ? DIR_DOWN : DIR_NONE;
      margin   <= lead_total < 0 ? 8'(-lead_total) : 8'(lead_total);
      stronger <= lead_total > $signed({1'b0, last_margin}) || lead_total < -$signed({1'b0, last_margin});
      enough   <= {1'b0, early_total} + {1'b0, late_total} >= 9'(MIN_VOTES);
    end

  assign up_ok       = edge_pos < edge_high;
  assign down_ok     = edge_pos > edge_low;
  assign hold_needed = hold_limit == 4'd0 ? 4'd1 : hold_limit;

  function automatic logic [1:0] opposite(input logic [1:0] dir);
    opposite = dir == DIR_UP ? DIR_DOWN : dir == DIR_DOWN ? DIR_UP : DIR_NONE;
  endfunction

  logic signed [5:0] step_pos;
  logic              may_step, same_pair;

  assign anchor    = pair_on && (edge_pos == pair_anchor || edge_pos == pair_other) ? pair_anchor : edge_pos;
  assign same_pair = pair_on && (edge_pos == pair_anchor || edge_pos == pair_other)
                             && (step_pos == pair_anchor || step_pos == pair_other);

  always_comb begin
    may_step = request == DIR_UP ? up_ok : request == DIR_DOWN ? down_ok : 1'b0;
    step_pos = request == DIR_UP ? edge_pos + 6'sd1 : request == DIR_DOWN ? edge_pos - 6'sd1 : edge_pos;
  end

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      edge_pos    <= 6'(RESET_EDGE);
      last_dir    <= DIR_NONE;
      last_margin <= '0;
      hold        <= 1'b0;
      hold_toward <= DIR_NONE;
      hold_count  <= '0;
      held        <= 1'b0;
      pair_on     <= 1'b0;
      pair_anchor <= 6'(RESET_EDGE);
      pair_other  <= 6'(RESET_EDGE);
    end else if (!loop_on) begin
      edge_pos    <= edge_goal_d;
      last_dir    <= DIR_NONE;
      last_margin <= '0;
      hold        <= 1'b0;
      hold_toward <= DIR_NONE;
      hold_count  <= '0;
      held        <= 1'b0;
      pair_on     <= 1'b0;
    end else begin
      if (pair_on && edge_pos != pair_anchor && edge_pos != pair_other) pair_on <= 1'b0;
      if (decide) begin
        if (request == DIR_NONE) begin
          hold_count <= '0;
          if (enough) held <= 1'b1;
        end else if (!may_step && (!hold || request != hold_toward)) begin
          held <= 1'b1;
        end else if (!hold) begin
          if (last_dir == DIR_NONE || request == last_dir) begin
            edge_pos    <= step_pos;
            last_dir    <= request;
            last_margin <= margin;
          end else begin
            hold       <= 1'b1;
            held       <= 1'b1;
            hold_count <= '0;
            if (!same_pair) begin
              pair_on     <= 1'b1;
              pair_anchor <= stronger ? step_pos : edge_pos;
              pair_other  <= stronger ? edge_pos : step_pos;
            end
            if (stronger) begin
              edge_pos    <= step_pos;
              last_dir    <= request;
              hold_toward <= opposite(request);
            end else begin
              hold_toward <= request;
            end
          end
        end else if (request == hold_toward) begin
          if (hold_count + 4'd1 >= hold_needed) begin
            if (may_step) edge_pos <= step_pos;
            hold        <= 1'b0;
            hold_count  <= '0;
            last_dir    <= request;
            last_margin <= margin;
          end else begin
            hold_count <= hold_count + 4'd1;
          end
        end else begin
          edge_pos    <= step_pos;
          hold        <= 1'b0;
          hold_count  <= '0;
          last_dir    <= request;
          last_margin <= margin;
        end
      end
    end

`ifndef SYNTHESIS
  // ENABLE CHECKS
  function automatic int count(input logic [14:0] bits);
    count = 0;
    for (int i = 0; i < 15; i++) count += int'(bits[i]);
  endfunction

  function automatic logic legal(input logic [14:0] bits, input logic ring);
    legal = count(bits) == 1
         || (count(bits) == 2 && ((bits & (bits >> 1)) != 15'd0
                                  || (ring && bits == 15'b000_0000_1000_0001)));
  endfunction

  function automatic logic legal_move(input logic [14:0] before_bits, input logic [14:0] after_bits);
    legal_move = after_bits == before_bits
              || (count(before_bits) == 1 && count(after_bits) == 2 && (after_bits & before_bits) == before_bits)
              || (count(before_bits) == 2 && count(after_bits) == 1 && (after_bits & before_bits) == after_bits);
  endfunction

  logic [14:0] sel_data_last, sel_edge_last;
  logic        checked;

  always @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) checked <= 1'b0;
    else begin
      assert (legal(sel_data, 1'b0)) else $error("data tap enables %b are not one tap or a step", sel_data);
      assert (legal(sel_edge, 1'b1)) else $error("edge tap enables %b are not one tap or a step", sel_edge);
      if (checked) begin
        assert (legal_move(sel_data_last, sel_data))
          else $error("data tap enables moved from %b to %b", sel_data_last, sel_data);
        assert (legal_move(sel_edge_last, sel_edge))
          else $error("edge tap enables moved from %b to %b", sel_edge_last, sel_edge);
      end
      sel_data_last <= sel_data;
      sel_edge_last <= sel_edge;
      checked       <= 1'b1;
    end

  always @(posedge ck125 or negedge rst125_n)
    if (rst125_n) begin
      assert (data_goal >= 0 && data_goal <= 14) else $error("data tap goal %0d out of range", data_goal);
      assert (edge_goal >= -8 && edge_goal <= 14) else $error("edge goal %0d out of range", edge_goal);
      assert (gap == $signed({2'd0, data_cur}) - edge_cur) else $error("tap gap %0d lost its taps", gap);
    end
`endif

endmodule
