// Self-checking testbench of the logic closed around the real-number model.
`timescale 1ps/1fs
module tb_fradq;
  import fradq_params::*;

  localparam int BITS = 8;
  localparam int RECEIVE_LATENCY = 5;      // rd_en in cycle c, rd_valid in cycle c + 5
  localparam int WRITE_LATENCY = 16;       // UI from the start of the wr_en cycle to the launch of bits 0 to 3
  localparam int WRITE_PREAMBLE = 1;       // CK250 cycles of tx_oe before a write word's first half
  localparam int WRITE_POSTAMBLE = 2;      // and after its second half
  localparam real RESET_ASSERT_PS = 40e3;
  localparam real RESET_RELEASE_PS = 103.7e3;  // rst_n rises 0.3 UI ahead of RCK edge 104
  localparam real CK125_WINDOW_PS = 1e6;       // window of the CK125 edge counts

  // CONTRACT SIGNALS
  logic                 ck125, ck250, rst_n;
  logic                 psel, penable, pwrite;
  logic [7:0]           paddr;
  logic [31:0]          pwdata, prdata;
  logic                 pready, pslverr;
  logic                 rd_en, rd_valid, wr_en;
  logic [BITS*8-1:0]    rd_data, wr_data;
  logic [1:0]           mem_train;
  logic                 dll_rst, dll_force_slow, dll_pd, dll_pd3;
  logic [3:0]           dll_cp_code;
  logic [BITS*15-1:0]   rx_sel_d, rx_sel_e;
  logic                 rx_rst, odt_en, tx_oe, zq_en, zq_cmp;
  logic [5:0]           vref_code, vref_edge_code, drv_pd_code, drv_pu_code, zq_code;
  logic [BITS*4-1:0]    rx_data, rx_edge, tx_data;
  logic                 locked, dll_fail, cal_fail, train_fail, train_done;
  logic                 divider_rst;

  // DETECTOR FAULTS
  // Stimulus of the start-up failure cases, off in every other run: once the forced-slow phase
  // has ended, the logic reads a detector that is early (1), late (2), or a square wave of
  // fault_period RCK cycles (3), registered on RCK as the detector is. The model's loop runs on.
  logic model_pd, fault_pd;
  int   detector_fault = 0;
  int   fault_period = 32;
  int   fault_cycle = 0;
  bit   slow_seen = 0;

  always @(posedge u_model.rck) begin
    if (dll_rst) slow_seen <= 0;
    else if (dll_force_slow) slow_seen <= 1;
    case (detector_fault)
      1: fault_pd <= 1'b1;
      2: fault_pd <= 1'b0;
      3: begin
        fault_pd    <= fault_cycle < fault_period / 2;
        fault_cycle <= (fault_cycle + 1) % fault_period;
      end
      default: fault_pd <= 1'b0;
    endcase
  end
  assign dll_pd = detector_fault != 0 && slow_seen && !dll_force_slow ? fault_pd : model_pd;

  fradq_logic #(.BITS(BITS)) u_logic (.*);

  fradq_model u_model (
    .divider_rst, .ck125, .ck250, .dll_rst, .dll_force_slow, .dll_cp_code, .dll_pd(model_pd), .dll_pd3,
    .rx_sel_d, .rx_sel_e, .rx_rst, .odt_en, .vref_code, .vref_edge_code, .rx_data, .rx_edge,
    .tx_data, .tx_oe, .drv_pd_code, .drv_pu_code, .zq_en, .zq_code, .zq_cmp, .mem_train
  );

  // CASE RESULT
  string case_name;
  int    misses;
  string notes;

  function automatic void miss(string what);
    misses++;
    notes = {notes, (notes.len() > 0) ? "; " : "", what};
  endfunction

  task automatic finish_case(string figures);
    if (assertion_errors > 0) miss($sformatf("%0d model assertions", assertion_errors));
    $display("CASE %s %s %s%s%s", case_name, misses == 0 ? "PASS" : "FAIL", figures,
             notes.len() > 0 ? " | " : "", notes);
    $finish;
  endtask

  // DIVIDER RESET
  // The model's dividers take the reset that netlist/lane.spice gives the slice's divider, which
  // run_logic.py reads from the netlist: rst_n, or the logic's own rx_rst.
  string divider_reset;
  bit    divider_on_rx_rst;

  assign divider_rst = divider_on_rx_rst ? rx_rst : !rst_n;

  // CK125 WATCHDOG
  // Every wait of the cases counts CK125 edges, so a divider held in reset would hang the run.
  int  ck125_edges, edges_at_release;
  real last_ck125_ps;
  bit  released;

  initial begin
    ck125_edges = 0;
    edges_at_release = 0;
    last_ck125_ps = 0;
    released = 0;
  end

  always @(posedge ck125) begin
    ck125_edges++;
    last_ck125_ps = $realtime;
  end

  initial forever begin
    #(CK125_WINDOW_PS);
    if (released && $realtime - last_ck125_ps > 2 * CK125_WINDOW_PS) begin
      miss($sformatf("no CK125 edge for %0.1f us", 2e-6 * CK125_WINDOW_PS));
      finish_case($sformatf("ck125_after_reset=%0d state=%0d rx_rst=%b", ck125_edges - edges_at_release,
                            u_logic.state, rx_rst));
    end
  end

  // APB
  task automatic apb_write(logic [7:0] address, logic [31:0] value);
    @(posedge ck125);
    psel <= 1; penable <= 0; pwrite <= 1; paddr <= address; pwdata <= value;
    @(posedge ck125);
    penable <= 1;
    @(posedge ck125);
    while (!pready) @(posedge ck125);
    if (pslverr) miss($sformatf("write to 0x%02h answered pslverr", address));
    psel <= 0; penable <= 0; pwrite <= 0;
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] value);
    @(posedge ck125);
    psel <= 1; penable <= 0; pwrite <= 0; paddr <= address;
    @(posedge ck125);
    penable <= 1;
    @(posedge ck125);
    while (!pready) @(posedge ck125);
    value = prdata;
    if (pslverr) miss($sformatf("read of 0x%02h answered pslverr", address));
    psel <= 0; penable <= 0;
  endtask

  // One transfer whose error answer is returned, not counted as a miss.
  task automatic apb_transfer(logic write, logic [7:0] address, logic [31:0] value,
                              output logic [31:0] data, output logic error);
    @(posedge ck125);
    psel <= 1; penable <= 0; pwrite <= write; paddr <= address; pwdata <= value;
    @(posedge ck125);
    penable <= 1;
    @(posedge ck125);
    while (!pready) @(posedge ck125);
    data = prdata;
    error = pslverr;
    psel <= 0; penable <= 0; pwrite <= 0;
  endtask

  // CONTROLLER SIDE
  // Read words are handed to the memory side two cycles ahead and marked with rd_en in their
  // own cycle. Each lane sends its own PRBS7 or PRBS31 stream. Write words are random unless a
  // case queues its own, and the memory side takes them at the write latency.
  bit          reading, writing, use_prbs31;
  longint      word_cycle;
  logic [63:0] planned [longint];
  logic [30:0] read_lfsr [BITS];
  logic [63:0] expected [$];
  longint      expected_cycle [$];
  longint      read_words, read_bit_errors, latency_first, latency_changes;
  int          latency;
  logic [63:0] written [$];
  logic [63:0] burst [$];

  function automatic logic [63:0] next_read_word();
    logic [63:0] word;
    for (int b = 0; b < BITS; b++)
      for (int j = 0; j < 8; j++) begin
        logic next = use_prbs31 ? read_lfsr[b][30] ^ read_lfsr[b][27] : read_lfsr[b][6] ^ read_lfsr[b][5];
        read_lfsr[b] = {read_lfsr[b][29:0], next};
        word[b * 8 + j] = next;
      end
    return word;
  endfunction

  initial begin
    for (int b = 0; b < BITS; b++) read_lfsr[b] = 31'(b * 37 + 11);
    reading = 0;
    writing = 0;
    use_prbs31 = 0;
    read_words = 0;
    read_bit_errors = 0;
    latency = -1;
    latency_changes = 0;
  end

  always @(posedge ck125) begin
    word_cycle = u_model.divided_cycle / 8;
    if (reading) begin
      automatic logic [63:0] word = next_read_word();
      planned[word_cycle + 2] = word;
      u_model.u_memory.queue_read(word_cycle + 2, word);
    end
    if (planned.exists(word_cycle)) begin
      rd_en <= 1;
      expected.push_back(planned[word_cycle]);
      expected_cycle.push_back(word_cycle);
      planned.delete(word_cycle);
    end else rd_en <= 0;
    if (writing || burst.size() > 0) begin
      automatic logic [63:0] word = burst.size() > 0 ? burst.pop_front() : {$urandom(), $urandom()};
      wr_en <= 1;
      wr_data <= word;
      written.push_back(word);
      u_model.u_serialiser.mark_write(8 * word_cycle + WRITE_LATENCY);
      want_drive(8 * word_cycle + WRITE_LATENCY);
    end else wr_en <= 0;
  end

  // DRIVER ENABLE CHECK
  // tx_oe must be high on exactly the ck250 edges from the preamble of a write word to its
  // postamble, counted by the RCK edge behind each, and odt_en low on every one of them.
  bit oe_wanted [longint];
  int oe_edges, oe_wrong, odt_clashes;

  initial begin
    oe_edges = 0;
    oe_wrong = 0;
    odt_clashes = 0;
  end

  function automatic void want_drive(longint first_half);
    for (longint n = first_half - 4 * WRITE_PREAMBLE; n <= first_half + 4 + 4 * WRITE_POSTAMBLE; n += 4)
      oe_wanted[n] = 1;
  endfunction

  always @(posedge ck250) begin
    automatic longint n = u_model.divided_cycle;
    #1;
    if (tx_oe === 1'b1) oe_edges++;
    if ((tx_oe === 1'b1) != oe_wanted.exists(n)) oe_wrong++;
    if (tx_oe === 1'b1 && odt_en !== 1'b0) odt_clashes++;
    if (oe_wanted.exists(n)) oe_wanted.delete(n);
  end

  // READ CHECK
  // The n-th marked word must come back as the n-th valid word, in the cycle RECEIVE_LATENCY
  // after its mark. rd_valid seen at this edge was high in the cycle that the edge ends.
  logic [63:0] returned [$];
  logic [63:0] sent_words [$];
  int          word_shift_found = 99;

  // On the first wrong word, look for the sent word that it does match, for the report.
  function automatic void find_word_shift();
    for (int shift = -4; shift <= 4; shift++) begin
      int good = 0;
      for (int i = 8; i < returned.size() && i < 40; i++)
        if (i + shift >= 0 && i + shift < sent_words.size() && returned[i] == sent_words[i + shift]) good++;
      if (good >= 24) word_shift_found = shift;
    end
  endfunction

  always @(posedge ck125) if (rd_valid === 1'b1) begin
    if (expected.size() == 0) miss("rd_valid without a marked read");
    else begin
      automatic logic [63:0] want = expected.pop_front();
      automatic longint      sent = expected_cycle.pop_front();
      automatic int          now_latency = int'(u_model.divided_cycle / 8 - 1 - sent);
      if (returned.size() < 40) begin
        returned.push_back(rd_data);
        sent_words.push_back(want);
        if (returned.size() == 40)
          for (int i = 0; i < 4 && i < expected.size(); i++) sent_words.push_back(expected[i]);
      end
      read_words++;
      read_bit_errors += $countones(want ^ rd_data);
      if (latency < 0) latency = now_latency;
      else if (latency != now_latency) latency_changes++;
    end
  end

  // The checker's counters are cleared once the stream has run in, because the first read
  // words follow idle bits.
  logic [31:0] control;
  initial control = '0;

  task automatic read_for(int words);
    reading = 1;
    repeat (16) @(posedge ck125);
    apb_write(8'h00, control | 32'h10);
    repeat (words - 16) @(posedge ck125);
    reading = 0;
    repeat (12) @(posedge ck125);
  endtask

  // TRACE
  // +trace prints every sequencer state change, for bring-up of a failing case.
  bit         trace;
  logic [3:0] last_state;
  initial trace = $test$plusargs("trace");
  always @(posedge ck125) if (trace && u_logic.state !== last_state) begin
    last_state <= u_logic.state;
    $display("%0.3f us state %0d locked=%0d dll_fail=%0d cal_fail=%0d vctrl=%0.4f line=%0.1f zq_code=%0d taps=%s",
             $realtime * 1e-6, u_logic.state, locked, dll_fail, cal_fail, u_model.vctrl, u_model.line_ps,
             zq_code, tap_list());
  end

  // CHANNEL ORDER
  // +ask_ahead asks the channel for every read sample of the coming falling RCK edge ahead of
  // the samplers, latest instant first. The channel is a function of time alone, so no figure of
  // a case may change.
  for (genvar g = 0; g < BITS; g++) begin : g_ask
    initial if ($test$plusargs("ask_ahead")) forever begin
      automatic real instants [$];
      @(posedge u_model.rck);
      #1;
      if (u_model.bits[g].data_count == 1)
        instants.push_back(u_model.bits[g].u_data_sampler.instant_ps(u_model.bits[g].data_edges[0]));
      for (int i = 0; i < u_model.bits[g].edge_count && i < 2; i++)
        instants.push_back(u_model.bits[g].u_edge_sampler.instant_ps(u_model.bits[g].edge_edges[i]));
      instants.rsort();
      foreach (instants[i]) void'(u_model.slice_pad_v(g, instants[i]));
    end
  end

  // DLL START-UP
  // Cycle counts are taken from values sampled at each ck125 edge, so a state's first cycle is
  // the edge after the one that entered it.
  longint    cycle, acquire_cycle, check_cycle, fail_cycle, fail_cycle_any;
  int        fail_from;
  int        counter_changes;           // rise counter's top bit during acquisition
  bit        locked_seen, zq_seen;
  real       line_at_check;
  logic [3:0] previous_state;
  logic      count_top_last;
  initial begin
    cycle = 0;
    acquire_cycle = -1;
    check_cycle = -1;
    fail_cycle = -1;
    fail_cycle_any = -1;
    fail_from = -1;
    locked_seen = 0;
    zq_seen = 0;
    counter_changes = 0;
    previous_state = 0;
    count_top_last = 0;
  end

  always @(posedge ck125) if (rst_n) begin
    cycle++;
    if (locked === 1'b1) locked_seen = 1;
    if (zq_en === 1'b1) zq_seen = 1;
    if (u_logic.state == 4'd3 && previous_state != 4'd3 && acquire_cycle < 0) acquire_cycle = cycle;
    if (u_logic.state == 4'd4 && previous_state != 4'd4 && check_cycle < 0) begin
      check_cycle = cycle;
      line_at_check = u_model.line_ps;
    end
    if (u_logic.state == 4'd14 && previous_state != 4'd14 && fail_from < 0) begin
      fail_from = previous_state;
      fail_cycle_any = cycle;
    end
    if (dll_fail === 1'b1 && fail_cycle < 0) fail_cycle = cycle;
    if (u_logic.state == 4'd3 && u_logic.pd_count_sync != count_top_last) counter_changes++;
    count_top_last = u_logic.pd_count_sync;
    previous_state = u_logic.state;
  end

  // CONTROL PULSES
  // CTRL.train_start and CTRL.prbs_clear read 0, so a write that reached them shows only here.
  bit count_pulses;
  int start_pulses, clear_pulses;
  initial count_pulses = 0;
  always @(posedge ck125) if (count_pulses) begin
    if (u_logic.train_start === 1'b1) start_pulses++;
    if (u_logic.prbs_clear === 1'b1) clear_pulses++;
  end

  // TAP HISTORY
  bit data_taps_seen [BITS][15];
  bit edge_taps_seen [BITS][15];
  always @(posedge ck250) if (train_done)
    for (int b = 0; b < BITS; b++)
      for (int k = 0; k < 15; k++) begin
        if (rx_sel_d[b * 15 + k]) data_taps_seen[b][k] = 1;
        if (rx_sel_e[b * 15 + k]) edge_taps_seen[b][k] = 1;
      end

  function automatic void clear_taps_seen();
    foreach (data_taps_seen[b, k]) begin
      data_taps_seen[b][k] = 0;
      edge_taps_seen[b][k] = 0;
    end
  endfunction

  function automatic string taps_seen(int b, bit data);
    string s = "";
    for (int k = 0; k < 15; k++)
      if (data ? data_taps_seen[b][k] : edge_taps_seen[b][k]) s = {s, s.len() > 0 ? "/" : "", $sformatf("%0d", k)};
    return s;
  endfunction

  // TRAINING
  real  reset_release_ps, train_us;

  task automatic wait_training(real limit_us);
    real start = $realtime;
    while (!train_done && !train_fail && $realtime - start < limit_us * 1e6) @(posedge ck125);
    train_us = ($realtime - reset_release_ps) * 1e-6;
  endtask

  task automatic retrain(real limit_us);
    apb_write(8'h00, control | 32'h1);
    repeat (4) @(posedge ck125);
    reset_release_ps = $realtime;
    while (train_done) @(posedge ck125);
    wait_training(limit_us);
  endtask

  task automatic set_tracking(logic on);
    control[1] = on;
    apb_write(8'h00, control);
  endtask

  // Data taps from the mux enables, the lower one during a step.
  function automatic string tap_list();
    string s = "";
    for (int b = 0; b < BITS; b++) begin
      int tap = -1;
      for (int k = 14; k >= 0; k--) if (rx_sel_d[b * 15 + k]) tap = k;
      s = {s, b > 0 ? "," : "", $sformatf("%0d", tap)};
    end
    return s;
  endfunction

  function automatic int tap_of(int b, string list);
    int value = 0, field = 0;
    for (int i = 0; i < list.len(); i++)
      if (list[i] == ",") field++;
      else if (field == b) value = value * 10 + (list[i] - "0");
    return value;
  endfunction

  // Gearbox offsets from the TAP_INFO registers.
  task automatic read_gearbox(output string list);
    logic [31:0] value;
    list = "";
    for (int b = 0; b < BITS; b++) begin
      apb_read(8'h20 + 8'(4 * b), value);
      list = {list, b > 0 ? "," : "", $sformatf("%0d", value[14:12])};
    end
  endtask

  // Waits for the wander to reach the given phase in degrees (0 is its rising zero crossing).
  task automatic wait_wander_phase(real degrees);
    real period = 1e12 / u_model.u_memory.wander_hz;
    real phase0 = u_model.u_memory.wander_rad * 180.0 / 3.141592653589793;
    real now_deg = (($realtime / period) * 360.0 + phase0);
    real wait_deg = degrees - (now_deg - 360.0 * $floor(now_deg / 360.0));
    if (wait_deg < 0) wait_deg += 360.0;
    #(wait_deg / 360.0 * period);
  endtask

  function automatic string read_figures();
    if (read_bit_errors > 0 && returned.size() >= 40) find_word_shift();
    return $sformatf("read_words=%0d bit_errors=%0d latency=%0d latency_changes=%0d%s",
                     read_words, read_bit_errors, latency, latency_changes,
                     word_shift_found != 99 ? $sformatf(" valid_word_holds_sent_word_offset=%0d", word_shift_found) : "");
  endfunction

  function automatic void check_reads(int minimum);
    if (read_words < minimum) miss($sformatf("only %0d read words checked", read_words));
    if (read_bit_errors > 0) miss($sformatf("%0d read bit errors", read_bit_errors));
    if (latency_changes > 0) miss($sformatf("read latency changed %0d times", latency_changes));
    if (read_words > 0 && latency != RECEIVE_LATENCY)
      miss($sformatf("read latency %0d cycles, not %0d", latency, RECEIVE_LATENCY));
  endfunction

  task automatic check_prbs_counters();
    logic [31:0] value;
    int          total = 0;
    string       by_bit = "";
    for (int b = 0; b < BITS; b++) begin
      apb_read(8'h40 + 8'(4 * b), value);
      total += value;
      by_bit = {by_bit, b > 0 ? "," : "", $sformatf("%0d", value)};
    end
    if (total > 0) miss($sformatf("PRBS_ERR counters hold %0d errors (%s by bit)", total, by_bit));
  endtask

  // PRBS31 READS UNDER TRACKING
  task automatic read_prbs31(int words);
    use_prbs31 = 1;
    control = 32'h2 | 32'h4 | 32'h8;           // tracking, checker on PRBS31
    apb_write(8'h00, control);
    read_for(words);
    check_reads(words - 100);
    check_prbs_counters();
  endtask

  // MASTER LINE
  // The line is sampled on every RCK edge, because a dither of one RCK cycle aliases at CK125.
  localparam int TRACK_WORDS = 125000;   // 1e6 bits a bit
  localparam int TRAIN_WAIT_US = 400;
  localparam int JITTER_CYCLES = 10000;
  bit  line_on;
  real line_sum, line_square;
  longint line_count;
  initial begin
    line_on = 0;
    line_sum = 0;
    line_square = 0;
    line_count = 0;
  end

  always @(posedge u_model.rck) if (line_on) begin
    line_sum += u_model.line_ps - UI;
    line_square += (u_model.line_ps - UI) ** 2;
    line_count++;
  end

  // WRITE CHECK
  // The memory side's captured bits must hold every written word in order.
  int write_bit_errors;
  initial write_bit_errors = 0;

  task automatic check_writes();
    int total = written.size() * 8;
    int have = u_model.u_memory.captured.size();
    if (have != total) miss($sformatf("memory side captured %0d bits for %0d written", have, total));
    for (int w = 0; w < written.size(); w++)
      for (int j = 0; j < 8; j++)
        if (w * 8 + j < have)
          for (int b = 0; b < BITS; b++)
            if (u_model.u_memory.captured[w * 8 + j][b] != written[w][b * 8 + j]) write_bit_errors++;
    if (write_bit_errors > 0) miss($sformatf("%0d written bits wrong at the memory side", write_bit_errors));
    if (oe_wrong > 0) miss($sformatf("tx_oe wrong on %0d ck250 edges", oe_wrong));
    if (odt_clashes > 0) miss($sformatf("odt_en high with tx_oe on %0d ck250 edges", odt_clashes));
  endtask

  // SCAN RESULT
  // The blocks case prints each bit's openings over the scanned offsets, lowest offset first.
  // +scan prints them, and the scan trace below, in any case.
  bit show_scan;
  initial show_scan = $test$plusargs("scan");

  for (genvar g = 0; g < BITS; g++) begin : g_scan
    always @(posedge train_done) if (show_scan) begin
      automatic string widths = "";
      automatic string lows = "";
      foreach (u_logic.g_bit[g].u_eye.best_width[o]) begin
        widths = {widths, o > 0 ? " " : "", $sformatf("%0d", u_logic.g_bit[g].u_eye.best_width[o])};
        lows = {lows, o > 0 ? " " : "", $sformatf("%0d", u_logic.g_bit[g].u_eye.best_low[o])};
      end
      $display("bit %0d: openings %s codes from %s, offset %0d, centre %0d, trained tap %0d", g, widths, lows,
               u_logic.g_bit[g].chosen_offset, u_logic.g_bit[g].u_phase.centre, u_logic.g_bit[g].trained_tap);
    end
  end

  // SCAN TRACE
  // In every half of the eye scan each bit's edge position is followed here and its data instants
  // in the model. A half is lost when the instants cross a bit boundary while the edge position
  // moves one tap or less, which is a loop that no longer follows the wander.
  localparam int SCAN_HALVES = 10;
  localparam logic [3:0] STATE_SCAN = 4'd11;
  localparam logic [1:0] SCAN_POINT = 2'd2;

  bit                show_trace, in_half;
  int                halves_traced, lost_halves, half_offset;
  int                lost_at_offset [5];
  bit                half_down;
  logic signed [5:0] edge_now [BITS];
  int                edge_low [BITS], edge_high [BITS];

  for (genvar g = 0; g < BITS; g++) begin : g_trace
    assign edge_now[g] = u_logic.g_bit[g].u_phase.edge_pos;
  end

  initial begin
    show_trace = $test$plusargs("scan");
    in_half = 0;
    halves_traced = 0;
    lost_halves = 0;
    foreach (lost_at_offset[o]) lost_at_offset[o] = 0;
  end

  function automatic void end_half();
    for (int b = 0; b < BITS; b++) begin
      automatic real low = u_model.trace_low[b], high = u_model.trace_high[b];
      automatic bit  sampled = u_model.trace_started[b];
      automatic bit  lost = !sampled || ((low < -0.5 * UI || high >= 0.5 * UI) && edge_high[b] - edge_low[b] <= 1);
      if (lost) begin
        lost_halves++;
        lost_at_offset[half_offset]++;
      end
      if (show_trace)
        $display("scan bit %0d offset %0d %s: edge %0d to %0d, data %0.0f to %0.0f ps from the bit centre%s", b,
                 half_offset - 2, half_down ? "down" : "up", edge_low[b], edge_high[b], sampled ? low : 0,
                 sampled ? high : 0, lost ? ", lost" : "");
    end
    halves_traced++;
  endfunction

  always @(posedge ck125) begin
    automatic bit now_in = u_logic.state == STATE_SCAN && u_logic.u_sequencer.scan_step == SCAN_POINT;
    if (now_in && !in_half) begin
      u_model.clear_trace();
      u_model.trace_on = 1;
      half_offset = int'(u_logic.u_sequencer.offset_index);
      half_down = u_logic.u_sequencer.half;
      for (int b = 0; b < BITS; b++) begin
        edge_low[b] = edge_now[b];
        edge_high[b] = edge_now[b];
      end
    end
    if (now_in)
      for (int b = 0; b < BITS; b++) begin
        if (edge_now[b] < edge_low[b]) edge_low[b] = edge_now[b];
        if (edge_now[b] > edge_high[b]) edge_high[b] = edge_now[b];
      end
    if (!now_in && in_half) begin
      u_model.trace_on = 0;
      end_half();
    end
    in_half = now_in;
  end

  // Halves that were not traced count as lost, so an untrained run never shows none.
  function automatic int lost_figure(bit trained);
    return trained ? lost_halves + BITS * (SCAN_HALVES - halves_traced) : BITS * SCAN_HALVES;
  endfunction

  // SCAN FAULTS
  // Cases invert the data sampler at chosen scan points (one offset, or codes outside a range for
  // each offset), or let the memory side send random bits from the scan on. The code is taken at
  // the model's port, so that a point's first inverted words fall in its settling cycles.
  int  wrong_offset;
  bit  limit_codes, pattern_fault;
  int  code_low [5], code_high [5];

  initial begin
    wrong_offset = -1;
    limit_codes = 0;
    pattern_fault = 0;
  end

  always @(posedge ck125) begin
    automatic bit point = u_logic.state == STATE_SCAN && u_logic.u_sequencer.scan_step == SCAN_POINT;
    automatic int index = int'(u_logic.u_sequencer.offset_index);
    automatic int code = int'(vref_code);
    u_model.data_wrong = point && (index == wrong_offset
                                   || (limit_codes && (code < code_low[index] || code > code_high[index])));
    if (pattern_fault && u_logic.state == STATE_SCAN) u_model.u_memory.no_pattern = 1;
  end

  // CASES
  initial begin
    logic [31:0] value;
    rst_n = 1;
    psel = 0; penable = 0; pwrite = 0; paddr = 0; pwdata = 0;
    rd_en = 0; wr_en = 0; wr_data = 0;
    misses = 0;
    notes = "";
    clear_taps_seen();
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("CASE none FAIL no +case given");
      $finish;
    end
    if (!$value$plusargs("divider_reset=%s", divider_reset)) divider_reset = "";
    divider_on_rx_rst = divider_reset == "rx_rst";
    if (divider_reset != "rx_rst" && divider_reset != "rst_n") begin
      $display("CASE %s FAIL no +divider_reset=rst_n or +divider_reset=rx_rst given", case_name);
      $finish;
    end

    // RESET
    // rst_n is high at power-up and falls at RESET_ASSERT_PS, so that every flop sees its reset's
    // falling edge, the rise counter of dll_pd among them. Verilator starts every variable at 0,
    // and a reset that is low from the start gives no edge. rst_n rises at a fixed time, because
    // CK125 may stop during the reset.
    #(RESET_ASSERT_PS) rst_n = 0;
    #(RESET_RELEASE_PS - RESET_ASSERT_PS);
    rst_n = 1;
    released = 1;
    edges_at_release = ck125_edges;

    // The controller side starts on the first CK125 edge after the release.
    @(posedge ck125);
    reset_release_ps = $realtime;

    // The dividers must run from the release of rst_n and through a retrain, during which the
    // sequencer holds rx_rst high again.
    if (case_name == "reset_retrain") begin
      int    after_reset, in_retrain;
      string figures;
      #(CK125_WINDOW_PS);
      after_reset = ck125_edges - edges_at_release;
      figures = $sformatf("ck125_after_reset=%0d", after_reset);
      if (after_reset < 120) miss($sformatf("%0d CK125 edges in the first us after reset", after_reset));
      wait_training(400);
      figures = {figures, $sformatf(" trained=%0d train_us=%0.1f", train_done && !train_fail, train_us)};
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        in_retrain = ck125_edges;
        fork
          retrain(400);
          begin
            #(CK125_WINDOW_PS);
            in_retrain = ck125_edges - in_retrain;
          end
        join
        if (in_retrain < 120) miss($sformatf("%0d CK125 edges in the first us of the retrain", in_retrain));
        if (!train_done || train_fail) miss("the retrain did not finish");
        figures = {figures, $sformatf(" ck125_in_retrain=%0d retrained=%0d retrain_us=%0.1f", in_retrain,
                                      train_done && !train_fail, train_us)};
      end
      finish_case(figures);
    end

    else if (case_name.substr(0, 5) == "train_") begin
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        control = 32'h4;                            // checker counts on read words
        apb_write(8'h00, control);
        read_for(2000);
        check_reads(1900);
        check_prbs_counters();
      end
      finish_case($sformatf("train_us=%0.1f taps=%s %s", train_us, tap_list(), read_figures()));
    end

    else if (case_name == "dll_timeout") begin
      wait_training(400);
      if (!dll_fail) miss("dll_fail not set");
      if (!train_fail) miss("train_fail not set");
      if (locked) miss("locked set");
      finish_case($sformatf("dll_fail=%0d train_fail=%0d locked=%0d after_us=%0.1f", dll_fail, train_fail, locked, train_us));
    end

    else if (case_name.substr(0, 2) == "zq_") begin
      wait_training(400);
      if (!cal_fail) miss("cal_fail not set");
      if (drv_pd_code != 6'd34 || drv_pu_code != 6'd34) miss("driver left its reset code");
      finish_case($sformatf("cal_fail=%0d drv_pd_code=%0d drv_pu_code=%0d zq_code=%0d after_us=%0.1f",
                            cal_fail, drv_pd_code, drv_pu_code, zq_code, train_us));
    end

    else if (case_name == "read_write_read") begin
      string taps_before, taps_after;
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        set_tracking(1);
        read_for(500);
        taps_before = tap_list();
        writing = 1;
        repeat (60) @(posedge ck125);            // 480 ns of writes
        writing = 0;
        repeat (16) @(posedge ck125);
        taps_after = tap_list();
        if (taps_before != taps_after) miss($sformatf("data taps moved across the write (%s to %s)", taps_before, taps_after));
        read_for(500);
        check_reads(950);
        check_writes();
      end
      finish_case($sformatf("taps_before=%s taps_after=%s written_words=%0d write_bit_errors=%0d %s",
                            taps_before, taps_after, written.size(), write_bit_errors, read_figures()));
    end

    // One burst between reads, whose first and last words are all zeros, because a pad left to
    // the termination reads one and so shows every bit sent with the driver off.
    else if (case_name == "write_burst") begin
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        read_for(300);
        burst.push_back('0);
        repeat (4) burst.push_back({$urandom(), $urandom()});
        burst.push_back('0);
        while (burst.size() > 0) @(posedge ck125);
        repeat (16) @(posedge ck125);
        if (tx_oe !== 1'b0) miss("driver still on 16 cycles after the burst");
        read_for(300);
        check_reads(580);
        check_writes();
      end
      finish_case($sformatf("written_words=%0d write_bit_errors=%0d oe_edges=%0d oe_wrong=%0d odt_clashes=%0d %s",
                            written.size(), write_bit_errors, oe_edges, oe_wrong, odt_clashes, read_figures()));
    end

    else if (case_name == "wander_alignment") begin
      string latencies = "", offsets = "", text;
      int    first = -1, differ = 0;
      set_tracking(1);
      wait_training(400);
      for (int k = 0; k < 4; k++) begin
        if (k > 0) begin
          wait_wander_phase(90.0 * k);
          retrain(400);
        end
        if (!train_done || train_fail) begin
          miss($sformatf("training %0d did not finish", k));
          break;
        end
        latency = -1;
        read_for(300);
        latencies = {latencies, k > 0 ? "," : "", $sformatf("%0d", latency)};
        read_gearbox(text);
        offsets = {offsets, k > 0 ? "/" : "", text};
        if (first < 0) first = latency;
        else if (latency != first) differ++;
      end
      if (differ > 0) miss("word alignment differs between trainings");
      check_reads(1100);
      finish_case($sformatf("latencies=%s gearbox=%s taps=%s %s", latencies, offsets, tap_list(), read_figures()));
    end

    else if (case_name == "mode_change") begin
      string taps_trough, taps_static;
      int    walked = 0;
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        // Static reads only where the wander lies within 0.1 UI of its mean.
        wait_wander_phase(337.0);
        reading = 1;
        repeat (150) @(posedge ck125);
        set_tracking(1);
        #10us;
        wait_wander_phase(270.0);
        reading = 0;
        repeat (16) @(posedge ck125);
        taps_trough = tap_list();
        set_tracking(0);
        repeat (64) @(posedge ck125);
        taps_static = tap_list();
        for (int b = 0; b < BITS; b++)
          if (tap_of(b, taps_trough) - tap_of(b, taps_static) >= 2 || tap_of(b, taps_static) - tap_of(b, taps_trough) >= 2)
            walked++;
        if (walked == 0) miss("no data tap walked two or more taps at the change to static");
        wait_wander_phase(337.0);
        reading = 1;
        repeat (150) @(posedge ck125);
        reading = 0;
        repeat (12) @(posedge ck125);
        check_reads(1500);
      end
      finish_case($sformatf("taps_at_trough=%s taps_static=%s bits_walked=%0d %s", taps_trough, taps_static, walked,
                            read_figures()));
    end

    else if (case_name == "edge_between_taps") begin
      string edges = "";
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        set_tracking(1);
        clear_taps_seen();
        read_for(2500);
        check_reads(2400);
        for (int b = 0; b < BITS; b++) begin
          edges = {edges, b > 0 ? "," : "", taps_seen(b, 0)};
          if ($countones({edge_taps_seen[b][0], edge_taps_seen[b][1], edge_taps_seen[b][2], edge_taps_seen[b][3],
                          edge_taps_seen[b][4], edge_taps_seen[b][5], edge_taps_seen[b][6], edge_taps_seen[b][7],
                          edge_taps_seen[b][8], edge_taps_seen[b][9], edge_taps_seen[b][10]}) > 2)
            miss($sformatf("bit %0d edge tap wandered over %s", b, taps_seen(b, 0)));
        end
      end
      finish_case($sformatf("edge_taps=%s %s", edges, read_figures()));
    end

    else if (case_name == "track_3_4") begin
      string data_seen = "", edge_seen = "";
      int    crossed = 0;
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        set_tracking(1);
        clear_taps_seen();
        read_prbs31(3000);
        for (int b = 0; b < BITS; b++) begin
          data_seen = {data_seen, b > 0 ? "," : "", taps_seen(b, 1)};
          edge_seen = {edge_seen, b > 0 ? "," : "", taps_seen(b, 0)};
          if (data_taps_seen[b][3] && data_taps_seen[b][4] && edge_taps_seen[b][0] && edge_taps_seen[b][7]) crossed++;
        end
        if (crossed == 0) miss("no bit tracked across data taps 3/4 with the edge pair 0/7");
      end
      finish_case($sformatf("bits_crossing=%0d data_taps=%s edge_taps=%s %s", crossed, data_seen, edge_seen, read_figures()));
    end

    else if (case_name == "gearbox_random") begin
      string offsets = "", data_seen = "";
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        set_tracking(1);
        clear_taps_seen();
        read_for(3000);
        check_reads(2900);
        read_gearbox(offsets);
        for (int b = 0; b < BITS; b++) begin
          automatic int low = 15, high = -1;
          for (int k = 0; k < 15; k++) if (data_taps_seen[b][k]) begin
            if (k < low) low = k;
            high = k;
          end
          data_seen = {data_seen, b > 0 ? "," : "", taps_seen(b, 1)};
          if (high - low < 3) miss($sformatf("bit %0d tracked over data taps %s only", b, taps_seen(b, 1)));
        end
      end
      finish_case($sformatf("gearbox=%s data_taps=%s %s", offsets, data_seen, read_figures()));
    end

    // The loop holds a pair of taps around a static edge, and the data tap must stay on one tap.
    else if (case_name == "static_edge") begin
      string data_seen = "", edge_seen = "";
      set_tracking(1);
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        clear_taps_seen();
        read_for(3000);
        check_reads(2900);
        for (int b = 0; b < BITS; b++) begin
          automatic int taps = 0;
          for (int k = 0; k < 15; k++) taps += int'(data_taps_seen[b][k]);
          data_seen = {data_seen, b > 0 ? "," : "", taps_seen(b, 1)};
          edge_seen = {edge_seen, b > 0 ? "," : "", taps_seen(b, 0)};
          if (taps != 1) miss($sformatf("bit %0d data tap changed after training (%s)", b, taps_seen(b, 1)));
        end
      end
      finish_case($sformatf("data_taps=%s edge_taps=%s %s", data_seen, edge_seen, read_figures()));
    end

    // Tracking with PRBS31 reads, trained from reset at the wander phase that the case sets.
    else if (case_name.substr(0, 11) == "xtalk_wander") begin
      set_tracking(1);
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        read_prbs31(20000);
      end
      finish_case($sformatf("train_us=%0.1f taps=%s %s", train_us, tap_list(), read_figures()));
    end

    else if (case_name == "dll_no_jitter") begin
      wait_training(400);
      if (!locked || dll_fail) miss("DLL not locked");
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        read_for(500);
        check_reads(450);
      end
      finish_case($sformatf("locked=%0d dll_fail=%0d train_us=%0.1f line_ps=%0.1f %s", locked, dll_fail, train_us,
                            u_model.line_ps, read_figures()));
    end

    // The detector misbehaves from the moment the loop closes, so acquisition must end at its
    // time-out. The dither lasts 64 RCK cycles, twice the longest steady dither that the reset
    // window accepts (129 / 4 cycles), so the counter's top bit changes at most three times in one window.
    else if (case_name == "dll_stuck_early" || case_name == "dll_stuck_late" || case_name == "dll_slow_dither") begin
      int limit;
      detector_fault = case_name == "dll_stuck_early" ? 1 : case_name == "dll_stuck_late" ? 2 : 3;
      fault_period = 64;
      wait_training(400);
      repeat (2) @(posedge ck125);               // let the monitor sample the failure
      apb_read(8'h08, value);
      limit = 64 * (value[31:24] == 8'd0 ? 1 : int'(value[31:24]));
      if (!dll_fail) miss("dll_fail not set");
      if (!train_fail) miss("train_fail not set");
      if (locked_seen) miss("locked rose");
      if (zq_seen) miss("ZQ calibration ran");
      if (acquire_cycle < 0) miss("acquisition never began");
      else if (fail_from != 3) miss($sformatf("training failed from state %0d, not from acquisition", fail_from));
      else if (fail_cycle - acquire_cycle < limit || fail_cycle - acquire_cycle > limit + 3)
        miss($sformatf("dll_fail rose %0d cycles into acquisition, time-out %0d", fail_cycle - acquire_cycle, limit));
      if (case_name == "dll_slow_dither" ? counter_changes < 8 : counter_changes > 1)
        miss($sformatf("rise counter's top bit changed %0d times in acquisition", counter_changes));
      finish_case($sformatf("dll_fail=%0d train_fail=%0d locked_seen=%0d fail_from=%0d acquire_cycles=%0d timeout_cycles=%0d counter_changes=%0d after_us=%0.1f",
                            dll_fail, train_fail, locked_seen, fail_from, fail_cycle - acquire_cycle, limit,
                            counter_changes, train_us));
    end

    // A line too slow to lock at one period locks at two, where the tap-3 detector reads high.
    else if (case_name == "dll_two_periods") begin
      wait_training(400);
      repeat (2) @(posedge ck125);
      if (!dll_fail) miss("dll_fail not set");
      if (!train_fail) miss("train_fail not set");
      if (locked_seen) miss("locked rose with the line at two periods");
      if (zq_seen) miss("ZQ calibration ran");
      if (check_cycle < 0) miss("acquisition never ended, so the tap-3 check was not reached");
      else begin
        if (fail_from != 4) miss($sformatf("training failed from state %0d, not from the tap-3 check", fail_from));
        if (fail_cycle < 0 || fail_cycle - check_cycle > 8)
          miss($sformatf("dll_fail rose %0d cycles into the tap-3 check", fail_cycle - check_cycle));
        if (line_at_check < 1.75 * UI || line_at_check > 2.25 * UI)
          miss($sformatf("line at %0.0f ps when the check began, not near two periods", line_at_check));
      end
      finish_case($sformatf("dll_fail=%0d train_fail=%0d locked_seen=%0d fail_from=%0d check_cycles=%0d line_ps=%0.0f after_us=%0.1f",
                            dll_fail, train_fail, locked_seen, fail_from, fail_cycle - check_cycle, line_at_check, train_us));
    end

    // Error accesses after static training, when every register holds still. Writes to
    // addresses that alias a writable register under a partial decode carry values that would
    // change it, and all-ones would also start a retrain through CTRL.train_start.
    else if (case_name == "apb_errors") begin
      logic [7:0]  mapped_addresses [$], error_addresses [$];
      logic [31:0] snapshot [$], data;
      logic        error;
      int          errors_missing = 0, nonzero_reads = 0, changed = 0, accesses = 0;
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        control = 32'h2C;                          // checker on PRBS31, write words from the generator
        apb_write(8'h00, control);
        apb_write(8'h08, 32'h1428_521E);
        apb_write(8'h0C, 32'h0009_3212);
        apb_write(8'h14, 32'h2100_F547);
        repeat (16) @(posedge ck125);

        for (int a = 0; a <= 8'h18; a += 4) mapped_addresses.push_back(8'(a));
        for (int a = 8'h20; a <= 8'h7C; a += 4) mapped_addresses.push_back(8'(a));
        foreach (mapped_addresses[i]) begin
          apb_read(mapped_addresses[i], data);
          snapshot.push_back(data);
        end
        if (snapshot[0] != 32'h2C || snapshot[2] != 32'h1428_521E || snapshot[3] != 32'h0009_3212 || snapshot[5] != 32'h2100_F547)
          miss("a writable register did not take its value");

        // read-only, unmapped, misaligned
        foreach (mapped_addresses[i])
          if (!(mapped_addresses[i] inside {8'h00, 8'h08, 8'h0C, 8'h14})) error_addresses.push_back(mapped_addresses[i]);
        error_addresses.push_back(8'h1C);
        for (int a = 8'h80; a <= 8'hFC; a += 4) error_addresses.push_back(8'(a));
        foreach (mapped_addresses[i])
          for (int lane = 1; lane < 4; lane++) error_addresses.push_back(mapped_addresses[i] + 8'(lane));

        clear_pulses = 0;
        start_pulses = 0;
        count_pulses = 1;
        foreach (error_addresses[i]) begin
          automatic int          slot = -1;
          automatic logic [31:0] patterns [3];
          foreach (mapped_addresses[m]) if (mapped_addresses[m] == {error_addresses[i][7:2], 2'b00}) slot = m;
          patterns[0] = 32'hFFFF_FFFF;
          patterns[1] = 32'h0000_0000;
          patterns[2] = slot >= 0 ? ~snapshot[slot] : 32'h5A5A_A5A5;
          foreach (patterns[k]) begin
            apb_transfer(1, error_addresses[i], patterns[k], data, error);
            accesses++;
            if (error !== 1'b1) begin
              errors_missing++;
              if (errors_missing <= 4) miss($sformatf("write of 0x%08h to 0x%02h answered no pslverr", patterns[k], error_addresses[i]));
            end
          end
          if (slot < 0 || error_addresses[i][1:0] != 2'b00) begin
            apb_transfer(0, error_addresses[i], 32'h0, data, error);
            accesses++;
            if (error !== 1'b1) begin
              errors_missing++;
              if (errors_missing <= 4) miss($sformatf("read of 0x%02h answered no pslverr", error_addresses[i]));
            end
            if (data !== 32'h0) begin
              nonzero_reads++;
              if (nonzero_reads <= 4) miss($sformatf("read of 0x%02h returned 0x%08h", error_addresses[i], data));
            end
          end
        end
        repeat (16) @(posedge ck125);
        count_pulses = 0;

        foreach (mapped_addresses[i]) begin
          apb_read(mapped_addresses[i], data);
          if (data !== snapshot[i]) begin
            changed++;
            if (changed <= 4) miss($sformatf("0x%02h read 0x%08h, 0x%08h before", mapped_addresses[i], data, snapshot[i]));
          end
        end
        if (start_pulses > 0) miss($sformatf("train_start pulsed %0d times", start_pulses));
        if (clear_pulses > 0) miss($sformatf("prbs_clear pulsed %0d times", clear_pulses));
        if (errors_missing > 4) miss($sformatf("%0d error accesses in all answered no pslverr", errors_missing));
        if (changed > 4) miss($sformatf("%0d registers changed in all", changed));
      end
      finish_case($sformatf("error_accesses=%0d errors_missing=%0d nonzero_reads=%0d registers=%0d changed=%0d start_pulses=%0d clear_pulses=%0d",
                            accesses, errors_missing, nonzero_reads, mapped_addresses.size(), changed, start_pulses, clear_pulses));
    end

    // The data sampler is wrong at every point of offset +1, the offset that the nominal set chooses,
    // under wander. The loop votes from the PRBS31 reference and must keep its edge through it.
    else if (case_name == "scan_wrong_offset") begin
      string offsets = "";
      wrong_offset = 3;
      show_trace = 1;
      set_tracking(1);
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      if (halves_traced != SCAN_HALVES) miss($sformatf("%0d scan halves traced, not %0d", halves_traced, SCAN_HALVES));
      if (lost_halves > 0)
        miss($sformatf("%0d halves lost, %0d of them at the wrong offset", lost_halves, lost_at_offset[wrong_offset]));
      for (int b = 0; b < BITS; b++) begin
        apb_read(8'h20 + 8'(4 * b), value);
        offsets = {offsets, b > 0 ? "," : "", $sformatf("%0d", $signed(value[19:16]))};
        if ($signed(value[19:16]) == 1) miss($sformatf("bit %0d chose the offset whose points were all wrong", b));
      end
      if (train_done && !train_fail) begin
        read_for(2000);
        check_reads(1900);
      end
      finish_case($sformatf("lost_halves=%0d lost_at_wrong_offset=%0d offsets=%s train_us=%0.1f %s", lost_halves,
                            lost_at_offset[wrong_offset], offsets, train_us, read_figures()));
    end

    // Error-free codes limited by offset to 6 at -2, -1, 0 and +2 and 12 at +1: offsets 0 and +1
    // both rank 6, and +1 must win on its own opening.
    else if (case_name == "scan_rank_tie") begin
      string offsets = "", widths = "", openings = "";
      int    wrong = 0;
      limit_codes = 1;
      foreach (code_low[o]) begin
        code_low[o] = o == 3 ? 27 : 30;
        code_high[o] = o == 3 ? 38 : 35;
      end
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      for (int b = 0; b < BITS; b++) begin
        apb_read(8'h20 + 8'(4 * b), value);
        offsets = {offsets, b > 0 ? "," : "", $sformatf("%0d", $signed(value[19:16]))};
        if ($signed(value[19:16]) != 1) wrong++;
        apb_read(8'h60 + 8'(4 * b), value);
        widths = {widths, b > 0 ? "," : "", $sformatf("%0d", value[14:8])};
        openings = {openings, b > 0 ? "," : "", $sformatf("%0d", value[22:16])};
        if (value[14:8] != 7'd12 || value[22:16] != 7'd6)
          miss($sformatf("bit %0d width %0d and opening %0d, not 12 and 6", b, value[14:8], value[22:16]));
      end
      if (wrong > 0) miss($sformatf("%0d bits did not choose +1", wrong));
      finish_case($sformatf("offsets=%s widths=%s openings=%s vref_code=%0d train_us=%0.1f", offsets, widths, openings,
                            vref_code, train_us));
    end

    // The memory side sends random bits from the scan on, so no bit's PRBS31 reference can lock.
    else if (case_name == "ref_no_lock") begin
      longint scan_cycle = -1;
      pattern_fault = 1;
      while (!train_done && !train_fail && $realtime - reset_release_ps < 400e6) begin
        @(posedge ck125);
        if (u_logic.state == STATE_SCAN && scan_cycle < 0) scan_cycle = cycle;
      end
      train_us = ($realtime - reset_release_ps) * 1e-6;
      repeat (2) @(posedge ck125);
      apb_read(8'h04, value);
      if (!train_fail) miss("train_fail not set");
      if (train_done) miss("train_done set");
      if (!value[5]) miss("STATUS.ref_fail not set");
      if (value[3] !== 1'b1) miss("STATUS.train_fail not set");
      if (dll_fail || cal_fail) miss("dll_fail or cal_fail set");
      if (fail_from != STATE_SCAN) miss($sformatf("training failed from state %0d, not from the scan", fail_from));
      else if (scan_cycle < 0 || fail_cycle_any - scan_cycle < 126 || fail_cycle_any - scan_cycle > 131)
        miss($sformatf("training failed %0d cycles into the scan, not at the end of its lead-in", fail_cycle_any - scan_cycle));
      if (halves_traced > 0) miss($sformatf("%0d scan halves ran", halves_traced));
      finish_case($sformatf("status=0x%02h train_fail=%0d fail_from=%0d scan_cycles=%0d after_us=%0.1f", value[7:0],
                            train_fail, fail_from, fail_cycle_any - scan_cycle, train_us));
    end

    // The block characterisation's run: tracking with PRBS31 reads on every bit, model figures.
    else if (case_name == "blocks") begin
      real tap_sum = 0, eye = 1e9, ratio = 1e9, shown_us;
      longint errors, bits;
      show_scan = 1;
      show_trace = 1;
      set_tracking(1);
      wait_training(TRAIN_WAIT_US);
      // The code that the driver holds is printed whether training finishes or not.
      $display("drv_pd_code = %0d", drv_pd_code);
      for (int b = 0; b < BITS; b++) begin
        apb_read(8'h20 + 8'(4 * b), value);
        tap_sum += value[11:8];
      end

      // A phase that does not train still prints every figure. Nothing is read, so no bit is
      // compared, every bit of the planned run counts as wrong, the training time is the bench's
      // whole wait and both eye figures are 0. The line's jitter is measured without reads.
      if (!train_done || train_fail) begin
        miss("training did not finish");
        line_on = 1;
        repeat (JITTER_CYCLES) @(posedge ck125);
        line_on = 0;
        shown_us = TRAIN_WAIT_US;
        errors   = longint'(TRACK_WORDS) * 64;
        bits     = 0;
        eye      = 0;
        ratio    = 0;
      end else begin
        use_prbs31 = 1;
        u_model.clear_eye();
        u_model.eye_on = 1;
        line_on = 1;
        read_for(TRACK_WORDS);
        u_model.eye_on = 0;
        line_on = 0;
        check_reads(TRACK_WORDS);
        for (int b = 0; b < BITS; b++) begin
          automatic real height = u_model.one_low[b] - u_model.zero_high[b];
          automatic real quiet = u_model.quiet_one_low[b] - u_model.quiet_zero_high[b];
          if (u_model.eye_samples[b] < TRACK_WORDS * 8 - 64) miss($sformatf("bit %0d gave only %0d eye samples", b, u_model.eye_samples[b]));
          $display("bit %0d: eye %0.1f mV, quiet %0.1f mV, sampled %0.0f to %0.0f ps from the bit centre", b,
                   1e3 * height, 1e3 * quiet, u_model.phase_low[b], u_model.phase_high[b]);
          if (height < eye) eye = height;
          // A bit without a quiet eye has no ratio, and counts as 0 so that the worst stays low.
          if (quiet <= 0) begin
            miss($sformatf("bit %0d has no quiet eye", b));
            if (ratio > 0) ratio = 0;
          end else if (height / quiet < ratio) ratio = height / quiet;
        end
        shown_us = train_us;
        errors   = read_bit_errors;
        bits     = longint'(read_words) * 64;
      end

      $display("train_us = %0.2f", shown_us);
      $display("track_errors = %0d", errors);
      $display("track_bits = %0d", bits);
      $display("vref_code = %0d", vref_code);
      $display("vref_edge_code = %0d", vref_edge_code);
      $display("data_tap_mean = %0.3f", tap_sum / BITS);
      $display("xtalk_eye_ratio = %0.4f", ratio);
      $display("dll_jitter_ps = %0.3f", $sqrt(line_square / line_count - (line_sum / line_count) ** 2));
      $display("eye_mv = %0.1f", 1e3 * eye);
      $display("dq_delay_ps = %0.2f", u_model.u_channel.delay_ps);
      $display("lost_halves = %0d", lost_figure(train_done && !train_fail));
      finish_case($sformatf("train_us=%0.1f taps=%s %s", train_us, tap_list(), read_figures()));
    end

    // Static training on the transistor lane's footing: the taps and codes that the lane decks use.
    else if (case_name == "lane") begin
      string gearbox = "";
      wait_training(400);
      if (!train_done || train_fail) miss("training did not finish");
      else begin
        read_gearbox(gearbox);
        for (int b = 0; b < BITS; b++) $display("data_tap%0d = %0d", b, tap_of(b, tap_list()));
        $display("train_us = %0.2f", train_us);
        $display("drv_pd_code = %0d", drv_pd_code);
        $display("drv_pu_code = %0d", drv_pu_code);
        $display("vref_code = %0d", vref_code);
        $display("vref_edge_code = %0d", vref_edge_code);
        $display("lane_latency_ui = %0d", u_model.bits[2].u_deser.lane_latency_ui());
        $display("lane_edge_slot = %0d", u_model.bits[2].u_deser.word0_edge_shift);
        read_for(500);
        check_reads(450);
      end
      finish_case($sformatf("train_us=%0.1f taps=%s gearbox=%s %s", train_us, tap_list(), gearbox, read_figures()));
    end

    else begin
      $display("CASE %s FAIL unknown case", case_name);
      $finish;
    end
  end

endmodule
