// Model eye at each fixed data tap, with and without the neighbours' crosstalk.
`timescale 1ps/1fs
module model_eye;
  import fradq_params::*;

  localparam int SETTLE_CYCLES = 64;
  localparam int EYE_CYCLES = 127 * 16;    // sixteen PRBS7 periods a tap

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

  real mux_ps, aperture_ps;
  initial begin
    mux_ps = get("mux_delay_ps");
    aperture_ps = get("sampler_aperture_ps");
  end

  // DLL START-UP
  int early_run = 0;
  always @(posedge ck125) early_run <= dll_pd ? early_run + 1 : 0;

  // TAP STEPS
  // The deserialisers stay in reset, so the data mux may walk the whole line.
  task automatic set_data_tap(int from, int to);
    for (int b = 0; b < 8; b++) rx_sel_d[b * 15 +: 15] = (15'd1 << from) | (15'd1 << to);
    repeat (2) @(posedge ck250);
    for (int b = 0; b < 8; b++) rx_sel_d[b * 15 +: 15] = 15'd1 << to;
    repeat (2) @(posedge ck250);
  endtask

  // Sampling instant of a bit less its bit centre, in -UI/2 to UI/2.
  real line_taps [8][15];
  for (genvar g = 0; g < 8; g++) begin : lines
    always @(negedge u_model.rck) line_taps[g] = u_model.bits[g].tap_ps;
  end

  function automatic real phase_ps(int b, int tap);
    real t = u_model.cycle_ps + line_taps[b][tap] + mux_ps + aperture_ps;
    real phase = t - u_model.u_memory.offset_ps(b, t) - 0.5 * UI;
    return phase - UI * $floor(phase / UI + 0.5);
  endfunction

  initial begin
    for (int b = 0; b < 8; b++) begin
      rx_sel_d[b * 15 +: 15] = 15'd1 << 9;
      rx_sel_e[b * 15 +: 15] = 15'd1 << 5;
    end
    #100ns dll_rst = 0;
    dll_force_slow = 1;
    wait (early_run >= 8);
    dll_force_slow = 0;
    dll_cp_code = 15;
    #1us dll_cp_code = 1;
    #1us;

    for (int tap = 9; tap > 0; tap--) set_data_tap(tap, tap - 1);
    for (int tap = 0; tap < 15; tap++) begin
      if (tap > 0) set_data_tap(tap - 1, tap);
      repeat (SETTLE_CYCLES) @(posedge u_model.rck);
      u_model.clear_eye();
      u_model.eye_on = 1;
      repeat (EYE_CYCLES) @(posedge u_model.rck);
      u_model.eye_on = 0;
      for (int b = 0; b < 8; b++)
        $display("tap %0d bit %0d phase_ps = %0.1f eye_mv = %0.1f quiet_mv = %0.1f samples = %0d", tap, b,
                 phase_ps(b, tap), 1e3 * (u_model.one_low[b] - u_model.zero_high[b]),
                 1e3 * (u_model.quiet_one_low[b] - u_model.quiet_zero_high[b]), u_model.eye_samples[b]);
    end
    $display("master line %0.1f ps, VCTRL %0.4f V", u_model.line_ps, u_model.vctrl);
    $display("model assertions = %0d", assertion_errors);
    $finish;
  end

endmodule
