// Training sequencer: DLL start-up, ZQ calibration, read training and the run mode.
module fradq_sequencer (
  input  logic              ck125,
  input  logic              rst125_n,
  input  logic              train_start,
  input  logic              track_en,
  // DLL
  input  logic              dll_pd,           // synchronised
  input  logic              dll_pd3,          // synchronised
  input  logic              pd_count_msb,     // synchronised top bit of the rise counter
  input  logic [3:0]        cp_acquire,
  input  logic [3:0]        cp_track,
  input  logic [3:0]        cp_slow,
  input  logic [3:0]        lock_reversals,
  input  logic [7:0]        lock_window,
  input  logic [7:0]        dll_timeout,
  output logic              dll_rst,
  output logic              dll_force_slow,
  output logic [3:0]        dll_cp_code,
  output logic              locked,
  output logic              dll_fail,
  // ZQ
  output logic              zq_start,
  input  logic              zq_busy,
  // read training
  input  logic              all_idle,
  input  logic              all_held,
  input  logic              all_aligned,
  input  logic              all_ref_locked,   // registered
  output logic [2:0]        tap_mode,
  output logic              mean_clear,
  output logic              mean_run,
  output logic              divide_start,
  output logic              align_en,
  output logic [1:0]        mem_train,
  output logic              rx_rst,
  output logic              odt_on,
  // eye scan
  input  logic [3:0]        scan_settle,
  input  logic [4:0]        scan_words,
  input  logic [5:0]        vref_start,
  input  logic              eye_fail,
  input  logic [5:0]        eye_vref,
  output logic              scan_active,
  output logic              scan_clear,
  output logic signed [2:0] scan_offset,
  output logic              tag_count,
  output logic              tag_last,
  output logic [5:0]        tag_code,
  output logic [2:0]        tag_offset,
  output logic              tag_descending,
  output logic              latch_trained,
  output logic              catch_up,         // tracking votes on the training stream
  output logic              ref_search,
  output logic [5:0]        vref_code,
  output logic [5:0]        vref_edge_code,
  // status
  output logic              train_done,
  output logic              train_fail,
  output logic              ref_fail,
  output logic [3:0]        state,
  output logic [23:0]       train_cycles
);

  // STATES
  localparam logic [3:0] S_RESET       = 4'd0;
  localparam logic [3:0] S_DLL_RESET   = 4'd1;
  localparam logic [3:0] S_DLL_SLOW    = 4'd2;
  localparam logic [3:0] S_DLL_ACQUIRE = 4'd3;
  localparam logic [3:0] S_DLL_CHECK   = 4'd4;
  localparam logic [3:0] S_ZQ          = 4'd5;
  localparam logic [3:0] S_RX_RELEASE  = 4'd6;
  localparam logic [3:0] S_EDGE        = 4'd7;
  localparam logic [3:0] S_MEAN        = 4'd8;
  localparam logic [3:0] S_MOVE        = 4'd9;
  localparam logic [3:0] S_ALIGN       = 4'd10;
  localparam logic [3:0] S_SCAN        = 4'd11;
  localparam logic [3:0] S_FINISH      = 4'd12;
  localparam logic [3:0] S_DONE        = 4'd13;
  localparam logic [3:0] S_FAIL        = 4'd14;
  localparam logic [3:0] S_RETURN      = 4'd15;

  localparam logic [2:0] MODE_RESET   = 3'd0;
  localparam logic [2:0] MODE_LOOP    = 3'd1;
  localparam logic [2:0] MODE_CENTRE  = 3'd2;
  localparam logic [2:0] MODE_SCAN    = 3'd3;
  localparam logic [2:0] MODE_TRAINED = 3'd4;
  localparam logic [2:0] MODE_TRACK   = 3'd5;

  // TIMINGS (CK125 cycles)
  localparam int DLL_RESET_CYCLES = 16;
  localparam int EARLY_RUN        = 8;
  localparam int PD3_SKIP         = 4;
  localparam int PD3_SAMPLES      = 16;
  localparam int RX_WAIT          = 32;
  localparam int EDGE_TIMEOUT     = 2048;
  localparam int MEAN_CYCLES      = 5120;
  // The divider loads its remainder on the edge that enters S_MOVE, subtracts once a cycle for
  // a quotient of up to 14 and writes the centre one cycle later, 15 edges in, so the centre
  // mode waits for 20.
  localparam int DIVIDE_CYCLES    = 20;
  // Edges from a change of tap mode or trained tap to the first cycle whose all_idle shows it:
  // the goal register, then the idle register.
  localparam int IDLE_DELAY       = 2;
  localparam int MEM_SETTLE       = 64;
  localparam int ALIGN_TIMEOUT    = 1024;
  localparam int STEP_TIMEOUT     = 512;
  localparam int SCAN_LEAD        = 128;
  localparam int SCAN_GAP         = 16;   // at least IDLE_DELAY + 1 after the offset under scan is set
  localparam int SCAN_REACQUIRE   = 256;   // edge loop at the middle code and offset 0 before a half
  // A point's code reaches the CK250 VREF register 12 UI after the point's first edge, and the
  // checker flags a word in the fifth cycle after the one in which its bits left the pin (read
  // latency contract), so the first word counted left the pin 8 x scan_settle + 4 UI after the
  // code changed. No register added for timing lies on either path.
  localparam int TAG_DELAY        = 7;
  localparam int CATCH_CYCLES     = 256;

  localparam logic [1:0] TRAIN_DATA  = 2'd0;
  localparam logic [1:0] TRAIN_PRBS7 = 2'd1;
  localparam logic [1:0] TRAIN_ALIGN = 2'd2;
  localparam logic [1:0] TRAIN_PRBS31 = 2'd3;

  localparam logic [1:0] SCAN_LEAD_IN = 2'd0;
  localparam logic [1:0] SCAN_STEP    = 2'd1;
  localparam logic [1:0] SCAN_POINT   = 2'd2;
  localparam logic [1:0] SCAN_DRAIN   = 2'd3;

  logic [3:0]  next;
  logic [15:0] timer, timer_next;
  logic [15:0] dll_limit;
  logic [3:0]  early_run;
  logic        msb_last;
  logic        turned;
  logic [7:0]  window_count;
  logic [4:0]  reversals, reversals_needed;
  logic        fail_dll, fail_ref;
  logic [5:0]  release_count;

  assign reversals_needed = lock_reversals == 4'd0 ? 5'd1 : {1'b0, lock_reversals};
  assign turned           = pd_count_msb != msb_last;
  assign timer_next       = next != state ? 16'd0 : (timer == 16'hFFFF ? timer : timer + 16'd1);

  // SCAN COUNTERS
  logic [1:0] scan_step;
  logic [2:0] offset_index;
  logic       half;                       // 0 from the middle code up, 1 from below it down
  logic [5:0] code_index, scan_code, middle;
  logic [5:0] point_phase, point_cycles;
  logic       point_done, half_done, scan_finished, reacquire;
  logic [9:0] scan_timer;

  assign middle        = vref_start == 6'd0 ? 6'd1 : vref_start;
  assign point_cycles  = 6'(scan_settle) + (scan_words == 5'd0 ? 6'd1 : 6'(scan_words));
  assign scan_code     = half ? middle - 6'd1 - code_index : middle + code_index;
  assign point_done    = scan_step == SCAN_POINT && point_phase == point_cycles - 6'd1;
  assign half_done     = scan_code == (half ? 6'd0 : 6'd63);
  assign scan_finished = scan_step == SCAN_DRAIN && scan_timer >= 10'(SCAN_REACQUIRE);
  assign reacquire     = scan_step == SCAN_LEAD_IN || scan_step == SCAN_DRAIN
                      || (scan_step == SCAN_STEP && scan_timer < 10'(SCAN_REACQUIRE));

  // NEXT STATE
  always_comb begin
    next     = state;
    fail_dll = 1'b0;
    fail_ref = 1'b0;
    case (state)
      S_RESET:
        next = S_DLL_RESET;
      S_DLL_RESET:
        if (timer == 16'(DLL_RESET_CYCLES - 1)) next = S_DLL_SLOW;
      S_DLL_SLOW:
        if (dll_pd && early_run == 4'(EARLY_RUN - 1)) next = S_DLL_ACQUIRE;
        else if (timer >= dll_limit) fail_dll = 1'b1;
      // Reversals are counted on the rise counter's top bit, not on dll_pd, because a loop that
      // dithers at RCK can read constant at CK125. Each change of the bit is eight rises.
      S_DLL_ACQUIRE:
        if (turned && reversals + 5'd1 >= reversals_needed) next = S_DLL_CHECK;
        else if (timer >= dll_limit) fail_dll = 1'b1;
      S_DLL_CHECK:
        if (timer >= 16'(PD3_SKIP) && dll_pd3) fail_dll = 1'b1;
        else if (timer == 16'(PD3_SKIP + PD3_SAMPLES - 1)) next = S_ZQ;
      S_ZQ:
        if (timer >= 16'd2 && !zq_busy) next = S_RX_RELEASE;
      S_RX_RELEASE:
        if (!rx_rst && release_count == 6'(RX_WAIT - 1)) next = S_EDGE;
        else if (rx_rst && timer >= 16'(STEP_TIMEOUT)) next = S_FAIL;
      S_EDGE:
        if (timer >= 16'd1 && all_held) next = S_MEAN;
        else if (timer >= 16'(EDGE_TIMEOUT)) next = S_FAIL;
      S_MEAN:
        if (timer == 16'(MEAN_CYCLES)) next = S_MOVE;
      S_MOVE:
        if (timer >= 16'(DIVIDE_CYCLES + IDLE_DELAY) && all_idle) next = S_ALIGN;
        else if (timer >= 16'(STEP_TIMEOUT)) next = S_FAIL;
      S_ALIGN:
        if (all_aligned) next = S_SCAN;
        else if (timer >= 16'(MEM_SETTLE + ALIGN_TIMEOUT)) next = S_FAIL;
      // Every bit's PRBS31 reference must have locked by the end of the lead-in.
      S_SCAN:
        if (scan_step == SCAN_LEAD_IN && scan_timer == 10'(SCAN_LEAD - 1) && !all_ref_locked) fail_ref = 1'b1;
        else if (scan_step == SCAN_STEP && scan_timer >= 10'(STEP_TIMEOUT)) next = S_FAIL;
        else if (scan_finished) next = eye_fail ? S_FAIL : S_FINISH;
      // Tracking first follows the edge on the training stream, because the wander can have
      // moved the edge up to two taps from the trained mean and read words may not come at once.
      S_FINISH:
        if (track_en ? timer >= 16'(CATCH_CYCLES) : timer >= 16'(IDLE_DELAY) && all_idle) next = S_DONE;
        else if (timer >= 16'(STEP_TIMEOUT)) next = S_FAIL;
      S_RETURN:
        if (timer >= 16'(IDLE_DELAY) && all_idle) next = S_DLL_RESET;
      default: ;
    endcase
    if (fail_dll || fail_ref) next = S_FAIL;
    if (train_start) next = S_RETURN;
  end

  // STATE AND COUNTERS
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      state        <= S_RESET;
      timer        <= '0;
      dll_limit    <= 16'd1024;
      early_run    <= '0;
      msb_last     <= 1'b0;
      window_count <= '0;
      reversals    <= '0;
      release_count <= '0;
      locked       <= 1'b0;
      dll_fail     <= 1'b0;
      train_done   <= 1'b0;
      train_fail   <= 1'b0;
      ref_fail     <= 1'b0;
      rx_rst       <= 1'b1;
      odt_on       <= 1'b0;
      vref_code    <= 6'd32;
      vref_edge_code <= 6'd32;
      train_cycles <= '0;
    end else begin
      state    <= next;
      timer    <= timer_next;
      dll_limit <= {2'd0, (dll_timeout == 8'd0 ? 8'd1 : dll_timeout), 6'd0};
      msb_last <= pd_count_msb;

      // forced slow: eight early samples in a row
      early_run <= state == S_DLL_SLOW && dll_pd ? early_run + 4'd1 : 4'd0;

      // acquisition: changes of the counter's top bit in a window
      if (state != S_DLL_ACQUIRE) begin
        window_count <= '0;
        reversals    <= '0;
      end else if (window_count == lock_window) begin
        window_count <= '0;
        reversals    <= {4'd0, turned};
      end else begin
        window_count <= window_count + 8'd1;
        if (turned) reversals <= reversals + 5'd1;
      end

      // Lock is declared only once the tap-3 detector has read low, so a line locked at two
      // periods never shows locked.
      if (state == S_DLL_CHECK && next == S_ZQ) locked <= 1'b1;
      if (fail_dll) begin
        dll_fail <= 1'b1;
        locked   <= 1'b0;
      end

      if (next == S_RX_RELEASE && state != S_RX_RELEASE) odt_on <= 1'b1;
      if (state == S_RX_RELEASE && rx_rst && all_idle) rx_rst <= 1'b0;
      release_count <= state == S_RX_RELEASE && !rx_rst ? release_count + 6'd1 : 6'd0;

      if (next == S_DONE) train_done <= 1'b1;
      if (next == S_FAIL) train_fail <= 1'b1;
      if (fail_ref) ref_fail <= 1'b1;

      if (state == S_SCAN) begin
        if (scan_finished) begin
          if (!eye_fail) vref_code <= eye_vref;
        end else vref_code <= scan_step == SCAN_DRAIN ? middle : scan_code;
      end else if (state < S_SCAN || state == S_RETURN) vref_code <= vref_start;

      // The edge sampler stays at the lead-in's code from the scan on, at the transitions' crossing.
      if (state == S_SCAN && scan_step == SCAN_LEAD_IN) vref_edge_code <= middle;
      else if (state < S_SCAN || state == S_RETURN) vref_edge_code <= vref_start;

      if (state == S_RETURN || state == S_RESET) train_cycles <= '0;
      else if (state != S_DONE && state != S_FAIL && train_cycles != 24'hFF_FFFF)
        train_cycles <= train_cycles + 24'd1;

      // A retrain holds the deserialisers from its first cycle, so they are in reset before the
      // DLL reset moves the sampler clocks.
      if (next == S_RETURN) begin
        locked     <= 1'b0;
        dll_fail   <= 1'b0;
        train_done <= 1'b0;
        train_fail <= 1'b0;
        ref_fail   <= 1'b0;
        odt_on     <= 1'b0;
        rx_rst     <= 1'b1;
      end
    end

  // EYE SCAN
  // Offsets run from -2 to +2. Each offset is scanned in two halves, from the middle code up to 63
  // and from just below the middle down to 0, and each half starts with the edge loop at offset 0
  // for SCAN_REACQUIRE cycles. The loop cannot vote at codes outside the eye, so it can lose the
  // edge to the wander there, and every half must start in the eye with the loop on the edge.
  // The scan timer restarts at every change of step.
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      scan_step    <= SCAN_LEAD_IN;
      scan_timer   <= '0;
      offset_index <= '0;
      half         <= 1'b0;
      code_index   <= '0;
      point_phase  <= '0;
    end else if (state != S_SCAN) begin
      scan_step    <= SCAN_LEAD_IN;
      scan_timer   <= '0;
      offset_index <= '0;
      half         <= 1'b0;
      code_index   <= '0;
      point_phase  <= '0;
    end else begin
      if (scan_timer != 10'h3FF) scan_timer <= scan_timer + 10'd1;
      case (scan_step)
        SCAN_LEAD_IN:
          if (scan_timer == 10'(SCAN_LEAD - 1)) begin
            scan_step  <= SCAN_STEP;
            scan_timer <= '0;
          end
        SCAN_STEP:
          if (scan_timer >= 10'(SCAN_REACQUIRE + SCAN_GAP) && all_idle) begin
            scan_step   <= SCAN_POINT;
            scan_timer  <= '0;
            point_phase <= '0;
          end
        SCAN_POINT:
          if (point_done) begin
            point_phase <= '0;
            if (!half_done) code_index <= code_index + 6'd1;
            else begin
              scan_step  <= half && offset_index == 3'd4 ? SCAN_DRAIN : SCAN_STEP;
              scan_timer <= '0;
              if (!half || offset_index != 3'd4) begin
                half         <= !half;
                offset_index <= half ? offset_index + 3'd1 : offset_index;
                code_index   <= '0;
              end
            end
          end else
            point_phase <= point_phase + 6'd1;
        default: ;
      endcase
    end


  // SCAN TAGS
  logic [TAG_DELAY-1:0] count_line, last_line, descending_line;
  logic [5:0]           code_line [TAG_DELAY];
  logic [2:0]           offset_line [TAG_DELAY];

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      count_line      <= '0;
      last_line       <= '0;
      descending_line <= '0;
      for (int i = 0; i < TAG_DELAY; i++) begin
        code_line[i]   <= '0;
        offset_line[i] <= '0;
      end
    end else begin
      count_line      <= {count_line[TAG_DELAY-2:0],
                          state == S_SCAN && scan_step == SCAN_POINT && point_phase >= 6'(scan_settle)};
      last_line       <= {last_line[TAG_DELAY-2:0], state == S_SCAN && point_done};
      descending_line <= {descending_line[TAG_DELAY-2:0], half};
      code_line[0]    <= scan_code;
      offset_line[0]  <= offset_index;
      for (int i = 1; i < TAG_DELAY; i++) begin
        code_line[i]   <= code_line[i-1];
        offset_line[i] <= offset_line[i-1];
      end
    end

  assign tag_count      = count_line[TAG_DELAY-1];
  assign tag_last       = last_line[TAG_DELAY-1];
  assign tag_descending = descending_line[TAG_DELAY-1];
  assign tag_code       = code_line[TAG_DELAY-1];
  assign tag_offset     = offset_line[TAG_DELAY-1];
  assign scan_active    = state == S_SCAN;
  assign ref_search     = state == S_SCAN && scan_step == SCAN_LEAD_IN;

  // PER-STATE OUTPUTS
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      dll_rst        <= 1'b1;
      dll_force_slow <= 1'b0;
      dll_cp_code    <= 4'd1;
      mem_train      <= TRAIN_DATA;
      zq_start       <= 1'b0;
    end else begin
      dll_rst        <= next == S_DLL_RESET || next == S_RESET;
      dll_force_slow <= next == S_DLL_SLOW;
      zq_start       <= next == S_ZQ && state != S_ZQ;
      case (next)
        S_RESET, S_DLL_RESET, S_DLL_SLOW: dll_cp_code <= cp_slow;
        S_DLL_ACQUIRE:                    dll_cp_code <= cp_acquire;
        default:                          dll_cp_code <= cp_track;
      endcase
      case (next)
        S_RX_RELEASE, S_EDGE, S_MEAN, S_MOVE:         mem_train <= TRAIN_PRBS7;
        S_SCAN:                                       mem_train <= TRAIN_PRBS31;
        S_FINISH:                                     mem_train <= track_en ? TRAIN_PRBS7 : TRAIN_DATA;
        S_ALIGN:                                      mem_train <= TRAIN_ALIGN;
        default:                                      mem_train <= TRAIN_DATA;
      endcase
    end

  // CONTROLS TO THE BITS
  // Registered from the coming state and timer, so each changes on the edge on which a decode of
  // the state would have changed it. scan_clear comes one cycle into the scan, long before the
  // first point, and latch_trained in the last cycle of the scan, as the state leaves it.
  // scan_offset follows the scan counters a cycle late, inside SCAN_GAP.
  // Within a state the coming timer is the present one plus 1, so its bounds are taken on the
  // present timer less 1, which keeps the increment and its clear off these paths.
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      tap_mode      <= MODE_RESET;
      mean_clear    <= 1'b0;
      mean_run      <= 1'b0;
      divide_start  <= 1'b0;
      align_en      <= 1'b0;
      catch_up      <= 1'b0;
      scan_clear    <= 1'b0;
      latch_trained <= 1'b0;
      scan_offset   <= 3'sd0;
    end else begin
      mean_clear    <= next == S_EDGE;
      mean_run      <= next == S_MEAN && (state != S_MEAN || timer < 16'(MEAN_CYCLES - 1));
      divide_start  <= next == S_MEAN && state == S_MEAN && timer == 16'(MEAN_CYCLES - 1);
      align_en      <= next == S_ALIGN && state == S_ALIGN && timer >= 16'(MEM_SETTLE - 1);
      catch_up      <= next == S_FINISH && track_en;
      scan_clear    <= next == S_SCAN && state != S_SCAN;
      scan_offset   <= reacquire ? 3'sd0 : 3'(offset_index) - 3'sd2;
      latch_trained <= state == S_SCAN && scan_step == SCAN_DRAIN
                    && scan_timer == 10'(SCAN_REACQUIRE - 1) && !eye_fail;
      case (next)
        S_EDGE, S_MEAN:   tap_mode <= MODE_LOOP;
        S_MOVE:           tap_mode <= state != S_MOVE || timer < 16'(DIVIDE_CYCLES - 1) ? MODE_LOOP : MODE_CENTRE;
        S_ALIGN:          tap_mode <= MODE_CENTRE;
        S_SCAN:           tap_mode <= MODE_SCAN;
        S_FINISH, S_DONE: tap_mode <= track_en ? MODE_TRACK : MODE_TRAINED;
        default:          tap_mode <= MODE_RESET;
      endcase
    end

endmodule
