// Bench wrapper of the DLL lock deck: the shipped logic at its register reset values, run by
// Icarus inside ngspice (d_cosim) around the transistor DLL.
// The slice's dividers, held by rst_n, make CK250 and CK125 from RCK. A monitor prints the
// sequencer's states, and for every lock window of the acquisition the detector's rises, their
// mean spacing in RCK cycles and the changes of the rise counter's top bit that the sequencer counted.
// done rises DONE_PS after locked or dll_fail, time enough for the deck's measurements of the
// line, and the deck stops there.
`timescale 1ps/1ps
module dll_logic (
  input  logic rck,
  input  logic rst_n,
  input  logic dll_pd,
  input  logic dll_pd3,
  output logic dll_rst,
  output logic dll_force_slow,
  output logic c3,
  output logic c2,
  output logic c1,
  output logic c0,
  output logic locked,
  output logic dll_fail,
  output logic done
);

  localparam int DONE_PS = 44000;

  // DIVIDERS
  // Both clocks rise in the same time step from one process, as they do from the slice's divider.
  logic [2:0] divide = 3'd0;
  logic       ck250 = 1'b0, ck125 = 1'b0;
  always @(posedge rck or negedge rst_n)
    if (!rst_n) begin
      divide = 3'd0;
      ck250  = 1'b0;
      ck125  = 1'b0;
    end else begin
      divide = divide + 3'd1;
      ck250  = divide[1];
      ck125  = divide[2];
    end

  // LOGIC
  logic [3:0]  cp_code;
  logic [31:0] prdata;
  logic        pready, pslverr;
  fradq_logic u_logic (
    .ck125, .ck250, .rst_n,
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0), .prdata, .pready, .pslverr,
    .rd_en(1'b0), .rd_data(), .rd_valid(), .wr_en(1'b0), .wr_data('0), .mem_train(),
    .dll_rst, .dll_force_slow, .dll_cp_code(cp_code), .dll_pd, .dll_pd3,
    .rx_sel_d(), .rx_sel_e(), .rx_rst(), .odt_en(), .vref_code(), .vref_edge_code(),
    .rx_data('0), .rx_edge('0),
    .tx_data(), .tx_oe(), .drv_pd_code(), .drv_pu_code(),
    .zq_en(), .zq_code(), .zq_cmp(1'b0),
    .locked, .dll_fail, .cal_fail(), .train_fail(), .train_done()
  );
  assign {c3, c2, c1, c0} = cp_code;

  // MONITOR
  localparam logic [3:0] S_DLL_ACQUIRE = 4'd3;
  logic [3:0]  state_seen = 4'hF;
  bit          accepts_shown = 1'b0;
  int          rck_count = 0, rises = 0, first_rise = 0, last_rise = 0, window = 0;
  always @(posedge rck) rck_count <= rck_count + 1;
  always @(posedge dll_pd)
    if (u_logic.u_sequencer.state == S_DLL_ACQUIRE) begin
      if (rises == 0) first_rise = rck_count;
      last_rise = rck_count;
      rises++;
    end
  // A window ends at its last cycle or, cut short, when acquisition ends; the changes are those
  // counted before that edge.
  always @(posedge ck125) begin
    if ((u_logic.u_sequencer.state == S_DLL_ACQUIRE && u_logic.u_sequencer.window_count == u_logic.lock_window)
        || (state_seen == S_DLL_ACQUIRE && u_logic.u_sequencer.state != S_DLL_ACQUIRE)) begin
      $display("logic window %0d rises %0d spacing %0.3f changes %0d at %0d ps", window, rises,
               rises > 1 ? real'(last_rise - first_rise) / real'(rises - 1) : 0.0,
               u_logic.u_sequencer.reversals, $time);
      window++;
      rises = 0;
    end
    // With the first state, the slowest steady dither in RCK cycles that gives lock_reversals
    // changes of the top bit in every window whatever the counter's phase: eight rises a change
    // in (lock_window + 1) x 8 cycles.
    if (!accepts_shown) begin
      $display("logic accepts %0.3f", real'(u_logic.lock_window + 1) / real'(u_logic.lock_reversals));
      accepts_shown = 1'b1;
    end
    if (u_logic.u_sequencer.state !== state_seen) begin
      $display("logic state %0d at %0d ps", u_logic.u_sequencer.state, $time);
      state_seen = u_logic.u_sequencer.state;
    end
  end
  always @(posedge locked) $display("logic locked at %0d ps", $time);
  always @(posedge dll_fail) $display("logic dll_fail at %0d ps", $time);
  initial done = 1'b0;
  always @(posedge locked or posedge dll_fail) done <= #(DONE_PS) 1'b1;

endmodule
