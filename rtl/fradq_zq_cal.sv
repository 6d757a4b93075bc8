// ZQ calibration: step the replica code up from 0 until the comparator flips.
module fradq_zq_cal (
  input  logic       ck125,
  input  logic       rst125_n,
  input  logic       start,
  input  logic       above,          // synchronised comparator, 1 = ZQ pad above VDD/2
  input  logic [5:0] window_low,
  input  logic [5:0] window_high,
  input  logic [7:0] settle,
  output logic       zq_en,
  output logic [5:0] zq_code,
  output logic [5:0] result,
  output logic [5:0] drv_code,
  output logic       busy,
  output logic       cal_fail
);

  localparam logic [5:0] DRV_RESET = 6'd34;
  localparam int SYNC_DELAY = 2;        // comparator synchroniser
  localparam int TIMEOUT = 16384;

  typedef enum logic [1:0] {IDLE, SETTLE, SAMPLE} state_t;

  state_t      state;
  logic [8:0]  wait_count;
  logic [14:0] watchdog;
  logic [8:0]  wait_needed;

  assign wait_needed = (settle == 8'd0 ? 9'd1 : {1'b0, settle}) + 9'(SYNC_DELAY);

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      state      <= IDLE;
      wait_count <= '0;
      watchdog   <= '0;
      zq_en      <= 1'b0;
      zq_code    <= '0;
      result     <= '0;
      drv_code   <= DRV_RESET;
      busy       <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (start) begin
      state      <= SETTLE;
      wait_count <= '0;
      watchdog   <= '0;
      zq_en      <= 1'b1;
      zq_code    <= '0;
      result     <= '0;
      busy       <= 1'b1;
      cal_fail   <= 1'b0;
    end else if (state != IDLE) begin
      watchdog <= watchdog + 15'd1;
      if (watchdog == 15'(TIMEOUT - 1)) begin
        state    <= IDLE;
        zq_en    <= 1'b0;
        busy     <= 1'b0;
        cal_fail <= 1'b1;
        drv_code <= DRV_RESET;
      end else
        case (state)
          SETTLE: begin
            wait_count <= wait_count + 9'd1;
            if (wait_count + 9'd1 >= wait_needed) state <= SAMPLE;
          end
          SAMPLE: begin
            wait_count <= '0;
            state      <= SETTLE;
            if (zq_code == 6'd0 && !above) begin
              // pad already low at code 0: open or shorted resistor
              state    <= IDLE;
              zq_en    <= 1'b0;
              busy     <= 1'b0;
              cal_fail <= 1'b1;
              drv_code <= DRV_RESET;
            end else if (!above) begin
              state    <= IDLE;
              zq_en    <= 1'b0;
              busy     <= 1'b0;
              result   <= zq_code;
              if (zq_code >= window_low && zq_code <= window_high) drv_code <= zq_code;
              else begin
                cal_fail <= 1'b1;
                drv_code <= DRV_RESET;
              end
            end else if (zq_code == 6'd63) begin
              state    <= IDLE;
              zq_en    <= 1'b0;
              busy     <= 1'b0;
              cal_fail <= 1'b1;
              drv_code <= DRV_RESET;
            end else begin
              zq_code <= zq_code + 6'd1;
            end
          end
          default: state <= IDLE;
        endcase
    end

endmodule
