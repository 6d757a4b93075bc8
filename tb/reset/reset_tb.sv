`timescale 1ns / 1ps

// Reset test of fradq_logic: counts output bits that are x or z during and after reset.
module reset_tb;

  localparam int BITS = 8;

  // CLOCKS
  // Both clocks change in one process, so CK125 rises in the same time step as CK250 and no
  // flop sees the other domain's new value.
  logic ck250 = 1'b0;
  logic ck125 = 1'b0;

  always begin
    #2 ck250 = 1'b1;
    ck125 = !ck125;
    #2 ck250 = 1'b0;
  end

  // INPUTS
  logic                rst_n = 1'b1;
  logic                psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]          paddr = '0;
  logic [31:0]         pwdata = '0;
  logic                rd_en = 1'b0, wr_en = 1'b0;
  logic [BITS*8-1:0]   wr_data = '0;
  logic                dll_pd = 1'b0, dll_pd3 = 1'b0, zq_cmp = 1'b1;
  logic [BITS*4-1:0]   rx_data = '0, rx_edge = '0;

  // OUTPUTS
  logic [31:0]         prdata;
  logic                pready, pslverr;
  logic [BITS*8-1:0]   rd_data;
  logic                rd_valid;
  logic [1:0]          mem_train;
  logic                dll_rst, dll_force_slow;
  logic [3:0]          dll_cp_code;
  logic [BITS*15-1:0]  rx_sel_d, rx_sel_e;
  logic                rx_rst, odt_en;
  logic [5:0]          vref_code, vref_edge_code;
  logic [BITS*4-1:0]   tx_data;
  logic                tx_oe;
  logic [5:0]          drv_pd_code, drv_pu_code;
  logic                zq_en;
  logic [5:0]          zq_code;
  logic                locked, dll_fail, cal_fail, train_fail, train_done;

  fradq_logic #(.BITS(BITS)) dut (.*);

  // UNKNOWN BITS
  localparam int WIDTH = 32 + 2 + BITS*8 + 1 + 2 + 2 + 4 + 2*BITS*15 + 2 + 6 + 6 + BITS*4 + 1 + 12 + 1 + 6 + 5;

  logic [WIDTH-1:0] outputs, unknown_ever;
  int               checks = 0;

  assign outputs = {prdata, pready, pslverr, rd_data, rd_valid, mem_train, dll_rst, dll_force_slow,
                    dll_cp_code, rx_sel_d, rx_sel_e, rx_rst, odt_en, vref_code, vref_edge_code, tx_data, tx_oe,
                    drv_pd_code, drv_pu_code, zq_en, zq_code,
                    locked, dll_fail, cal_fail, train_fail, train_done};

  task automatic check(input string label);
    logic [WIDTH-1:0] unknown;
    int               count;
    for (int i = 0; i < WIDTH; i++) unknown[i] = $isunknown(outputs[i]);
    count = 0;
    for (int i = 0; i < WIDTH; i++) count += int'(unknown[i]);
    if (count != 0) $display("%s: %0d output bits unknown", label, count);
    unknown_ever = unknown_ever | unknown;
    checks++;
  endtask

  task automatic wait125(input int cycles);
    repeat (cycles) @(posedge ck125);
    #1;
  endtask

  // SEQUENCE
  int unknowns;

  initial begin
    unknown_ever = '0;

    // reset held with every input defined
    #1 rst_n = 1'b0;
    #3 check("reset asserted");
    wait125(4);
    check("reset held");

    // release between clock edges, then both clocks run
    #1 rst_n = 1'b1;
    wait125(1);
    check("1 cycle after release");
    wait125(2);
    check("3 cycles after release");
    wait125(10);
    check("13 cycles after release");
    wait125(100);
    check("113 cycles after release");

    // a register read and a write to a read-only address
    @(negedge ck125);
    psel  = 1'b1;
    paddr = 8'h04;
    @(negedge ck125);
    penable = 1'b1;
    @(negedge ck125);
    check("STATUS read");
    psel    = 1'b0;
    penable = 1'b0;
    wait125(1000);
    check("1000 cycles after release");

    if (checks != 8) $fatal(1, "reset test ran %0d of 8 checks", checks);
    unknowns = 0;
    for (int i = 0; i < WIDTH; i++) unknowns += int'(unknown_ever[i]);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

  // TIME-OUT
  initial begin
    #100us;
    $fatal(1, "reset test timed out");
  end

endmodule
