// APB register block on CK125.
module fradq_regs #(
  parameter int BITS = 8
) (
  input  logic               ck125,
  input  logic               rst125_n,
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  output logic               pready,
  output logic               pslverr,
  // CTRL
  output logic               train_start,
  output logic               track_en,
  output logic               prbs_en,
  output logic               prbs31,
  output logic               prbs_clear,
  output logic               prbs_gen,
  // DLL_CFG
  output logic [3:0]         cp_acquire,
  output logic [3:0]         cp_track,
  output logic [3:0]         cp_slow,
  output logic [3:0]         lock_reversals,
  output logic [7:0]         lock_window,
  output logic [7:0]         dll_timeout,
  // ZQ_CFG
  output logic [5:0]         zq_low,
  output logic [5:0]         zq_high,
  output logic [7:0]         zq_settle,
  // TRAIN_CFG
  output logic [3:0]         dead_band,
  output logic [3:0]         hold_limit,
  output logic [3:0]         scan_settle,
  output logic [4:0]         scan_words,
  output logic [5:0]         vref_start,
  // read-only
  input  logic [5:0]         status,
  input  logic [3:0]         state,
  input  logic [5:0]         zq_result,
  input  logic [5:0]         drv_pd_code,
  input  logic [5:0]         drv_pu_code,
  input  logic [5:0]         vref_code,
  input  logic [23:0]        train_cycles,
  input  logic [BITS*20-1:0] tap_info,      // TAP_b bits 19:0
  input  logic [BITS*24-1:0] prbs_errors,
  input  logic [BITS*23-1:0] eye_info       // EYE_b bits 22:0
);

  localparam logic [7:0] ADDR_CTRL       = 8'h00;
  localparam logic [7:0] ADDR_STATUS     = 8'h04;
  localparam logic [7:0] ADDR_DLL_CFG    = 8'h08;
  localparam logic [7:0] ADDR_ZQ_CFG     = 8'h0C;
  localparam logic [7:0] ADDR_CODES      = 8'h10;
  localparam logic [7:0] ADDR_TRAIN_CFG  = 8'h14;
  localparam logic [7:0] ADDR_TRAIN_TIME = 8'h18;
  localparam logic [7:0] ADDR_TAP        = 8'h20;
  localparam logic [7:0] ADDR_PRBS_ERR   = 8'h40;
  localparam logic [7:0] ADDR_EYE        = 8'h60;

  // DECODE
  logic [31:0] read_value;
  logic        mapped, writable;
  logic [2:0]  index, group;
  logic [1:0]  byte_lane;

  assign index     = paddr[4:2];
  assign group     = paddr[7:5];
  assign byte_lane = paddr[1:0];

  always_comb begin
    read_value = '0;
    mapped     = 1'b1;
    writable   = 1'b0;
    if (byte_lane != 2'b00) mapped = 1'b0;
    else if (group == ADDR_TAP[7:5]) begin
      if (32'(index) < BITS) read_value = {12'd0, tap_info[32'(index)*20 +: 20]};
      else mapped = 1'b0;
    end else if (group == ADDR_PRBS_ERR[7:5]) begin
      if (32'(index) < BITS) read_value = {8'd0, prbs_errors[32'(index)*24 +: 24]};
      else mapped = 1'b0;
    end else if (group == ADDR_EYE[7:5]) begin
      if (32'(index) < BITS) read_value = {9'd0, eye_info[32'(index)*23 +: 23]};
      else mapped = 1'b0;
    end else
      case (paddr)
        ADDR_CTRL: begin
          read_value = {26'd0, prbs_gen, 1'b0, prbs31, prbs_en, track_en, 1'b0};
          writable   = 1'b1;
        end
        ADDR_STATUS:
          read_value = {20'd0, state, 2'd0, status};
        ADDR_DLL_CFG: begin
          read_value = {dll_timeout, lock_window, lock_reversals, cp_slow, cp_track, cp_acquire};
          writable   = 1'b1;
        end
        ADDR_ZQ_CFG: begin
          read_value = {8'd0, zq_settle, 2'd0, zq_high, 2'd0, zq_low};
          writable   = 1'b1;
        end
        ADDR_CODES:
          read_value = {2'd0, vref_code, 2'd0, drv_pu_code, 2'd0, drv_pd_code, 2'd0, zq_result};
        ADDR_TRAIN_CFG: begin
          read_value = {2'd0, vref_start, 7'd0, scan_words, scan_settle, hold_limit, dead_band};
          writable   = 1'b1;
        end
        ADDR_TRAIN_TIME:
          read_value = {8'd0, train_cycles};
        default:
          mapped = 1'b0;
      endcase
  end

  // ACCESS
  // Read data and the error answer are taken in the setup phase and held for the access phase.
  logic setup, access;

  assign setup  = psel && !penable;
  assign access = psel && penable;
  assign pready = 1'b1;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata  <= pwrite ? 32'd0 : read_value;
      pslverr <= !mapped || (pwrite && !writable);
    end

  // WRITES
  logic write;

  assign write = access && pwrite && mapped && writable;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      train_start    <= 1'b0;
      prbs_clear     <= 1'b0;
      track_en       <= 1'b0;
      prbs_en        <= 1'b0;
      prbs31         <= 1'b0;
      prbs_gen       <= 1'b0;
      cp_acquire     <= 4'd15;
      cp_track       <= 4'd1;
      cp_slow        <= 4'd1;
      lock_reversals <= 4'd4;
      lock_window    <= 8'd128;
      dll_timeout    <= 8'd16;
      zq_low         <= 6'd20;
      zq_high        <= 6'd52;
      zq_settle      <= 8'd8;
      dead_band      <= 4'd8;
      hold_limit     <= 4'd3;
      scan_settle    <= 4'd4;
      scan_words     <= 5'd16;
      vref_start     <= 6'd32;
    end else begin
      train_start <= 1'b0;
      prbs_clear  <= 1'b0;
      if (write)
        case (paddr)
          ADDR_CTRL: begin
            train_start <= pwdata[0];
            track_en    <= pwdata[1];
            prbs_en     <= pwdata[2];
            prbs31      <= pwdata[3];
            prbs_clear  <= pwdata[4];
            prbs_gen    <= pwdata[5];
          end
          ADDR_DLL_CFG:
            {dll_timeout, lock_window, lock_reversals, cp_slow, cp_track, cp_acquire} <= pwdata;
          ADDR_ZQ_CFG: begin
            zq_low    <= pwdata[5:0];
            zq_high   <= pwdata[13:8];
            zq_settle <= pwdata[23:16];
          end
          ADDR_TRAIN_CFG: begin
            dead_band   <= pwdata[3:0];
            hold_limit  <= pwdata[7:4];
            scan_settle <= pwdata[11:8];
            scan_words  <= pwdata[16:12];
            vref_start  <= pwdata[29:24];
          end
          default: ;
        endcase
    end

endmodule
