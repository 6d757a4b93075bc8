// Logic of the fradq DQ slice: registers, training, phase selection, PRBS and gearboxes.
module fradq_logic #(parameter int BITS = 8) (
  input  logic                 ck125,
  input  logic                 ck250,
  input  logic                 rst_n,
  // APB
  input  logic                 psel, penable, pwrite,
  input  logic [7:0]           paddr,
  input  logic [31:0]          pwdata,
  output logic [31:0]          prdata,
  output logic                 pready, pslverr,
  // controller side
  input  logic                 rd_en,
  output logic [BITS*8-1:0]    rd_data,
  output logic                 rd_valid,
  input  logic                 wr_en,
  input  logic [BITS*8-1:0]    wr_data,
  output logic [1:0]           mem_train,
  // DLL
  output logic                 dll_rst,
  output logic                 dll_force_slow,
  output logic [3:0]           dll_cp_code,
  input  logic                 dll_pd,
  input  logic                 dll_pd3,
  // read path
  output logic [BITS*15-1:0]   rx_sel_d,
  output logic [BITS*15-1:0]   rx_sel_e,
  output logic                 rx_rst,
  output logic                 odt_en,
  output logic [5:0]           vref_code,
  output logic [5:0]           vref_edge_code,
  input  logic [BITS*4-1:0]    rx_data,
  input  logic [BITS*4-1:0]    rx_edge,
  // write path
  output logic [BITS*4-1:0]    tx_data,
  output logic                 tx_oe,
  output logic [5:0]           drv_pd_code, drv_pu_code,
  // ZQ
  output logic                 zq_en,
  output logic [5:0]           zq_code,
  input  logic                 zq_cmp,
  // status
  output logic                 locked, dll_fail, cal_fail, train_fail, train_done
);

  localparam logic [2:0] MODE_TRACK = 3'd5;

  // Receive latency contract. rd_en asserted in cycle c marks the word whose bits 0 to 7 sit at
  // the pin from 8c to 8c + 8 UI in the memory side's framing, and that word returns with
  // rd_valid in cycle c + READ_DELAY + 1. The gearbox window then needs the analog path, from
  // the pin to the rx_data index of the bit, to lie between 3 and 10 UI.
  localparam int READ_DELAY = 4;

  // RESETS AND SYNCHRONISERS
  // Each domain's synchroniser drives one stage of leaf flops, a leaf for each block and bit, so
  // no reset net reaches more than a few hundred flops and every leaf releases on the same edge.
  logic rst125_root_n, rst250_root_n;
  logic rst125_n, rst250_n, regs_rst_n, sequencer_rst_n;
  logic pd_sync, pd3_sync, zq_above;
  logic pd_count_msb, pd_count_sync;

  fradq_reset_sync u_reset125 (.clk(ck125), .rst_n, .rst_sync_n(rst125_root_n));
  fradq_reset_sync u_reset250 (.clk(ck250), .rst_n, .rst_sync_n(rst250_root_n));

  fradq_reset_stage #(.WIDTH(3)) u_stage125 (
    .clk(ck125), .rst_n, .parent_n(rst125_root_n), .stage_n({rst125_n, regs_rst_n, sequencer_rst_n})
  );
  fradq_reset_stage u_stage250 (.clk(ck250), .rst_n, .parent_n(rst250_root_n), .stage_n(rst250_n));

  // The counter's reset is released without regard to dll_pd, which can cost one count. Only
  // changes of the top bit are used, so that does no harm.
  fradq_pd_counter u_pd_counter (.pd(dll_pd), .rst_n, .msb(pd_count_msb));

  fradq_sync #(.WIDTH(4)) u_sync (
    .clk(ck125), .rst_n(rst125_n),
    .d({dll_pd, dll_pd3, zq_cmp, pd_count_msb}),
    .q({pd_sync, pd3_sync, zq_above, pd_count_sync})
  );

  // REGISTERS
  logic        train_start, track_en, prbs_en, prbs31, prbs_clear, prbs_gen;
  logic [3:0]  cp_acquire, cp_track, cp_slow, lock_reversals;
  logic [7:0]  lock_window, dll_timeout, zq_settle;
  logic [5:0]  zq_low, zq_high, vref_start;
  logic [3:0]  dead_band, hold_limit, scan_settle;
  logic [4:0]  scan_words;
  logic [3:0]  state;
  logic [23:0] train_cycles;
  logic [5:0]  zq_result, drv_code, vref_125, vref_edge_125;
  logic        ref_fail;
  logic [BITS*20-1:0] tap_info;
  logic [BITS*24-1:0] prbs_errors;
  logic [BITS*23-1:0] eye_info;

  fradq_regs #(.BITS(BITS)) u_regs (
    .ck125, .rst125_n(regs_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .train_start, .track_en, .prbs_en, .prbs31, .prbs_clear, .prbs_gen,
    .cp_acquire, .cp_track, .cp_slow, .lock_reversals, .lock_window, .dll_timeout,
    .zq_low, .zq_high, .zq_settle,
    .dead_band, .hold_limit, .scan_settle, .scan_words, .vref_start,
    .status({ref_fail, train_done, train_fail, cal_fail, dll_fail, locked}),
    .state, .zq_result,
    .drv_pd_code(drv_code), .drv_pu_code(drv_code), .vref_code(vref_125),
    .train_cycles, .tap_info, .prbs_errors, .eye_info
  );

  // SEQUENCER
  logic              zq_start, zq_busy;
  logic              all_idle, all_held, all_aligned, all_ref_locked;
  logic              ref_search;
  logic [2:0]        tap_mode;
  logic              mean_clear, mean_run, divide_start, align_en;
  logic              rx_rst_125, odt_on;
  logic              scan_active, scan_clear, latch_trained, catch_up;
  logic signed [2:0] scan_offset;
  logic              tag_count, tag_last, tag_descending;
  logic [5:0]        tag_code;
  logic [2:0]        tag_offset;
  logic              eye_fail;
  logic [5:0]        eye_vref;

  fradq_sequencer u_sequencer (
    .ck125, .rst125_n(sequencer_rst_n), .train_start, .track_en,
    .dll_pd(pd_sync), .dll_pd3(pd3_sync), .pd_count_msb(pd_count_sync),
    .cp_acquire, .cp_track, .cp_slow, .lock_reversals, .lock_window, .dll_timeout,
    .dll_rst, .dll_force_slow, .dll_cp_code, .locked, .dll_fail,
    .zq_start, .zq_busy,
    .all_idle, .all_held, .all_aligned, .all_ref_locked,
    .tap_mode, .mean_clear, .mean_run, .divide_start, .align_en,
    .mem_train, .rx_rst(rx_rst_125), .odt_on,
    .scan_settle, .scan_words, .vref_start, .eye_fail, .eye_vref,
    .scan_active, .scan_clear, .scan_offset,
    .tag_count, .tag_last, .tag_code, .tag_offset, .tag_descending,
    .latch_trained, .catch_up, .ref_search, .vref_code(vref_125), .vref_edge_code(vref_edge_125),
    .train_done, .train_fail, .ref_fail, .state, .train_cycles
  );

  // ZQ CALIBRATION
  fradq_zq_cal u_zq (
    .ck125, .rst125_n(sequencer_rst_n), .start(zq_start), .above(zq_above),
    .window_low(zq_low), .window_high(zq_high), .settle(zq_settle),
    .zq_en, .zq_code, .result(zq_result), .drv_code, .busy(zq_busy), .cal_fail
  );

  // READ MARK PIPELINE
  // rd_en is delayed to the aligned word that it marks, and once more to rd_valid.
  logic [READ_DELAY-1:0] read_line;
  logic                  read_word;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) read_line <= '0;
    else read_line <= {read_line[READ_DELAY-2:0], rd_en};

  assign read_word = read_line[READ_DELAY-1];

  // PER BIT
  logic [BITS-1:0] idle, held, aligned, no_eye, ref_locked;
  logic [BITS*8-1:0] data_words, tx_words;
  logic [5:0]  vref_low   [BITS];
  logic [6:0]  vref_width [BITS];

  for (genvar b = 0; b < BITS; b++) begin : g_bit
    logic [7:0]        data_word, edge_word;
    logic              data_before, word_error;
    logic [2:0]        offset;
    logic [3:0]        data_tap, edge_tap, trained_tap;
    logic signed [2:0] chosen_offset;
    logic [6:0]        opening;
    logic              gearbox_rst_n, phase_rst_n, prbs_rst_n, eye_rst_n, bit250_rst_n;

    fradq_reset_stage #(.WIDTH(4)) u_stage125 (
      .clk(ck125), .rst_n, .parent_n(rst125_root_n),
      .stage_n({gearbox_rst_n, phase_rst_n, prbs_rst_n, eye_rst_n})
    );
    fradq_reset_stage u_stage250 (.clk(ck250), .rst_n, .parent_n(rst250_root_n), .stage_n(bit250_rst_n));

    fradq_rx_gearbox u_gearbox (
      .ck125, .ck250, .rst125_n(gearbox_rst_n), .rst250_n(bit250_rst_n),
      .rx_data(rx_data[b*4 +: 4]), .rx_edge(rx_edge[b*4 +: 4]),
      .align_en, .data_word, .edge_word, .data_before,
      .offset, .aligned(aligned[b])
    );

    fradq_phase u_phase (
      .ck125, .ck250, .rst125_n(phase_rst_n), .rst250_n(bit250_rst_n),
      .mode(tap_mode),
      .data_word, .edge_word, .data_before,
      .word_ok(tap_mode == MODE_TRACK && !catch_up ? read_word : 1'b1),
      .ref_search,
      .dead_band, .hold_limit,
      .mean_clear, .mean_run, .divide_start,
      .scan_offset, .chosen_offset, .latch_trained,
      .held(held[b]), .idle(idle[b]), .ref_locked(ref_locked[b]),
      .data_tap, .edge_tap, .trained_tap,
      .sel_data(rx_sel_d[b*15 +: 15]), .sel_edge(rx_sel_e[b*15 +: 15])
    );

    fradq_prbs #(.BIT(b)) u_prbs (
      .ck125, .rst125_n(prbs_rst_n),
      .rx_word(data_word), .rx_prbs31(prbs31 || scan_active),
      .count_en(prbs_en && read_word), .clear(prbs_clear),
      .word_error, .errors(prbs_errors[b*24 +: 24]),
      .tx_prbs31(prbs31), .advance(wr_en && prbs_gen), .tx_word(tx_words[b*8 +: 8])
    );

    fradq_eye u_eye (
      .ck125, .rst125_n(eye_rst_n),
      .scan_clear, .count_en(tag_count), .point_last(tag_last),
      .code(tag_code), .offset_index(tag_offset), .descending(tag_descending),
      .word_error,
      .chosen_offset, .vref_low(vref_low[b]), .vref_width(vref_width[b]),
      .opening, .no_eye(no_eye[b])
    );

    assign data_words[b*8 +: 8]  = data_word;
    assign tap_info[b*20 +: 20]  = {4'(chosen_offset), 1'b0, offset, trained_tap, edge_tap, data_tap};
    assign eye_info[b*23 +: 23]  = {opening, 1'b0, vref_width[b], 2'b00, vref_low[b]};
  end

  assign all_idle    = &idle;
  assign all_held    = &held;
  assign all_aligned = &aligned;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) all_ref_locked <= 1'b0;
    else all_ref_locked <= &ref_locked;

  // COMMON VREF
  // One code serves every bit. It is the mean of the bits' range centres rather than the middle of
  // their intersection, because a rare PRBS31 pattern can stop one bit's run at a half's first code
  // and the intersection would then follow that bit alone. The intersection must still exist.
  // The bounds are reduced through a tree with a register at every level, and registered again
  // before they reach the sequencer. The scan's drain waits far longer than these cycles.
  localparam int LEVELS = $clog2(BITS);

  logic [LEVELS:0][BITS-1:0][6:0] tree_low, tree_high;
  logic [LEVELS:0][BITS-1:0]      tree_no_eye;
  logic [LEVELS:0][BITS-1:0][9:0] tree_sum;      // twice the centre summed, 8 x 126 at most

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      tree_low[0]    <= '0;
      tree_high[0]   <= '0;
      tree_no_eye[0] <= '1;
      tree_sum[0]    <= '0;
      eye_vref       <= 6'd32;
      eye_fail       <= 1'b1;
    end else begin
      for (int b = 0; b < BITS; b++) begin
        tree_low[0][b]  <= 7'(vref_low[b]);
        tree_high[0][b] <= 7'(vref_low[b]) + vref_width[b] - 7'd1;
        tree_sum[0][b]  <= 10'({vref_low[b], 1'b0}) + 10'(vref_width[b]) - 10'd1;
      end
      tree_no_eye[0] <= no_eye;
      eye_vref       <= 6'((tree_sum[LEVELS][0] + 10'(BITS)) / 10'(2 * BITS));
      eye_fail       <= tree_no_eye[LEVELS][0] || tree_high[LEVELS][0] < tree_low[LEVELS][0];
    end

  for (genvar level = 0; level < LEVELS; level++) begin : g_level
    for (genvar b = 0; b < BITS; b++) begin : g_node
      localparam int OTHER = b + (1 << level);
      localparam bit PAIR  = b % (2 << level) == 0 && OTHER < BITS;

      always_ff @(posedge ck125 or negedge rst125_n)
        if (!rst125_n) begin
          tree_low[level + 1][b]    <= '0;
          tree_high[level + 1][b]   <= '0;
          tree_no_eye[level + 1][b] <= 1'b1;
          tree_sum[level + 1][b]    <= '0;
        end else if (PAIR) begin
          tree_low[level + 1][b]    <= tree_low[level][OTHER % BITS] > tree_low[level][b]
                                     ? tree_low[level][OTHER % BITS] : tree_low[level][b];
          tree_high[level + 1][b]   <= tree_high[level][OTHER % BITS] < tree_high[level][b]
                                     ? tree_high[level][OTHER % BITS] : tree_high[level][b];
          tree_no_eye[level + 1][b] <= tree_no_eye[level][OTHER % BITS] || tree_no_eye[level][b];
          tree_sum[level + 1][b]    <= tree_sum[level][OTHER % BITS] + tree_sum[level][b];
        end else begin
          tree_low[level + 1][b]    <= tree_low[level][b];
          tree_high[level + 1][b]   <= tree_high[level][b];
          tree_no_eye[level + 1][b] <= tree_no_eye[level][b];
          tree_sum[level + 1][b]    <= tree_sum[level][b];
        end
    end
  end

  // RECEIVE OUTPUT
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      rd_data  <= '0;
      rd_valid <= 1'b0;
    end else begin
      rd_data  <= data_words;
      rd_valid <= read_word;
    end

  // TRANSMIT
  fradq_tx_gearbox #(.BITS(BITS)) u_tx (
    .ck125, .ck250, .rst125_n, .rst250_n,
    .wr_en, .wr_word(prbs_gen ? tx_words : wr_data),
    .odt_on, .tx_data, .tx_oe, .odt_en
  );

  // CK250 OUTPUTS
  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      rx_rst         <= 1'b1;
      vref_code      <= 6'd32;
      vref_edge_code <= 6'd32;
      drv_pd_code    <= 6'd34;
      drv_pu_code    <= 6'd34;
    end else begin
      rx_rst         <= rx_rst_125;
      vref_code      <= vref_125;
      vref_edge_code <= vref_edge_125;
      drv_pd_code    <= drv_code;
      drv_pu_code    <= drv_code;
    end

`ifndef SYNTHESIS
  // RELEASE CHECK
  logic rx_rst_last;

  always @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) rx_rst_last <= 1'b1;
    else begin
      if (rx_rst_last && !rx_rst)
        for (int b = 0; b < BITS; b++)
          assert (rx_sel_d[b*15 +: 15] == 15'd1 << 9 && rx_sel_e[b*15 +: 15] == 15'd1 << 5)
            else $error("deserialiser of bit %0d released away from the reset taps", b);
      rx_rst_last <= rx_rst;
    end
`endif

endmodule
