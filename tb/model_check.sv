// Open-loop check of the model: DLL start-up, release at the reset taps and PRBS7 reads.
`timescale 1ps/1fs
module model_check;
  import fradq_params::*;

  logic         ck125, ck250, dll_pd, dll_pd3, zq_cmp;
  logic         divider_rst = 1, dll_rst = 1, dll_force_slow = 0, rx_rst = 1, odt_en = 1, tx_oe = 0, zq_en = 0;
  logic [3:0]   dll_cp_code = 4'd1;
  logic [119:0] rx_sel_d, rx_sel_e;
  logic [5:0]   vref_code = 6'd32, vref_edge_code = 6'd32, drv_pd_code = 6'd34, drv_pu_code = 6'd34, zq_code = 6'd0;
  logic [31:0]  rx_data, rx_edge, tx_data = '0;
  logic [1:0]   mem_train = 2'd1;

  fradq_model u_model (.*);

  // The dividers leave reset ahead of RCK edge 8, on the model's divider phase.
  initial #7.7ns divider_rst = 0;

  initial for (int b = 0; b < 8; b++) begin
    rx_sel_d[b * 15 +: 15] = 15'd1 << 9;
    rx_sel_e[b * 15 +: 15] = 15'd1 << 5;
  end

  // DLL START-UP
  int early_run = 0;
  initial begin
    #100ns dll_rst = 0;
    dll_force_slow = 1;
    wait (early_run >= 8);
    dll_force_slow = 0;
    dll_cp_code = 15;
    #1us dll_cp_code = 1;
    #1us;
    @(posedge ck250) rx_rst <= 0;
  end

  always @(posedge ck125) early_run <= dll_pd ? early_run + 1 : 0;

  // PRBS7 CHECK ON THE WORDS
  logic [6:0] history [8];
  int         errors [8], checked [8];
  initial foreach (errors[b]) begin
    errors[b] = 0;
    checked[b] = 0;
    history[b] = '0;
  end

  int words = 0;
  always @(posedge ck250) if (!rx_rst) begin
    words++;
    for (int b = 0; b < 8; b++)
      for (int j = 0; j < 4; j++) begin
        automatic logic bit_value = rx_data[b * 4 + j];
        if (words > 4) begin
          checked[b]++;
          if (bit_value != (history[b][6] ^ history[b][5])) errors[b]++;
        end
        history[b] = {history[b][5:0], bit_value};
      end
  end

  real line_sum, line_square;
  int  line_count = 0;
  always @(posedge ck125) if (dll_cp_code == 1 && !dll_rst) begin
    line_sum += u_model.line_ps;
    line_square += u_model.line_ps * u_model.line_ps;
    line_count++;
  end

  initial begin
    line_sum = 0;
    line_square = 0;
    #6us;
    for (int b = 0; b < 8; b++)
      $display("bit %0d: %0d of %0d PRBS7 bits wrong, tap 9 at %0.1f ps", b, errors[b], checked[b],
               u_model.bits[0].tap_ps[9]);
    $display("master line %0.1f ps mean, %0.2f ps rms over %0d samples, VCTRL %0.4f V",
             line_sum / line_count, $sqrt(line_square / line_count - (line_sum / line_count) ** 2),
             line_count, u_model.vctrl);
    $display("model assertions = %0d", assertion_errors);
    $finish;
  end

endmodule
