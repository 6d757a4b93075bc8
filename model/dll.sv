// Master DLL: bang-bang detector, pump into the filter capacitor and the cell delay against VCTRL.
// The line sees VCTRL as it stood dll_latency_rck RCK cycles before the last pump step, for the lag
// of the bias and the line behind the pump; a half cycle takes the mean of two steps. A steady
// dither then lasts 4 x latency + 2 cycles. Below vctrl_floor_v, as the line sees it, the pump
// sources at the code whatever the detector and force_slow say, so VCTRL dithers about the floor,
// and dll_pd3 reads high there as the transistor DLL's does.
`timescale 1ps/1fs
module dll (
  input  logic       rck,
  input  logic       dll_rst,
  input  logic       dll_force_slow,
  input  logic [3:0] dll_cp_code,
  output logic       dll_pd,
  output logic       dll_pd3,
  output real        vctrl,
  output real        cell_ps,          // one cell at the present VCTRL
  output real        line_ps           // master tap 0 to tap 8
);
  import fradq_params::*;

  localparam real FLOOR_BAND_V = 0.05;  // widest dither below the floor

  real      vdd, floor_v, unit_ua, boost_ua, filter_pf, duty, pd_offset_ps;
  real_list table_v, table_ps;
  real      latency;
  int       whole;                     // whole cycles of the latency
  real      half;                      // 0.5 when the latency ends in a half cycle, else 0
  real      steps[$];                  // VCTRL after each of the last whole + 2 pump steps, oldest first

  function automatic real cell_delay(real v);
    return interpolate(table_v, table_ps, v);
  endfunction

  // Fraction of the period after which a tap edge sits, seen from the next tap 0 edge, which
  // comes one actual RCK period later, jitter included.
  function automatic bit high_at_next_edge(real delay_ps, real period_ps);
    real phase = delay_ps / period_ps - $floor(delay_ps / period_ps);
    return phase > 1.0 - duty;
  endfunction

  initial begin
    vdd          = get("vdd_v");
    floor_v      = get("vctrl_floor_v");
    unit_ua      = get("pump_unit_ua");
    boost_ua     = get("pump_boost_ua");
    filter_pf    = get("filter_pf");
    duty         = get("tap0_duty");
    pd_offset_ps = get("dll_pd_offset_ps");
    latency      = get("dll_latency_rck");
    table_v      = get_list("cell_vctrl_v");
    table_ps     = get_list("cell_delay_ps");
    if (table_v.size() != table_ps.size() || table_v.size() < 2)
      stop("cell_vctrl_v and cell_delay_ps must have the same length, at least 2");
    check_increasing("cell_vctrl_v", table_v);
    for (int i = 1; i < table_ps.size(); i++)
      if (table_ps[i] > table_ps[i - 1]) stop("cell_delay_ps must not rise with VCTRL");
    if (floor_v <= 0 || floor_v >= vdd) stop("vctrl_floor_v out of range");
    if (filter_pf <= 0 || unit_ua <= 0 || boost_ua < 0) stop("pump or filter value out of range");
    if (duty <= 0.3 || duty >= 0.7) stop("tap0_duty out of range");
    if (latency < 0 || latency > 15 || 2.0 * latency != $floor(2.0 * latency))
      stop("dll_latency_rck must be a whole or half number of RCK cycles from 0 to 15");
    whole   = int'($floor(latency));
    half    = latency - $floor(latency);
    vctrl   = vdd;
    steps   = {};
    repeat (whole + 2) steps.push_back(vdd);
    cell_ps = cell_delay(vdd);
    line_ps = 8 * cell_ps;
    dll_pd  = 0;
    dll_pd3 = 0;
  end

  // VCTRL as the line sees it: the step of whole cycles before the last, or with a half cycle
  // the mean of it and the one before
  function automatic real seen();
    return (1.0 - half) * steps[1] + half * steps[0];
  endfunction

  // DETECTORS AND PUMP
  // dll_pd high means the line is early (tap 8 already high at the next tap 0 edge).
  real last_edge_ps = 0;

  always @(posedge rck) begin
    real delay, step_mv, current, period;
    bit  early, slow;
    period = (last_edge_ps > 0) ? $realtime - last_edge_ps : UI;
    last_edge_ps = $realtime;
    delay = 8.0 * cell_delay(seen()) + pd_offset_ps;
    early = high_at_next_edge(delay, period);
    slow  = seen() < floor_v;

    dll_pd  <= early;
    dll_pd3 <= high_at_next_edge(3.0 * cell_delay(seen()), period) || slow;

    if (dll_rst) vctrl = vdd;
    else begin
      current = real'(dll_cp_code) * unit_ua;
      step_mv = current * (UI * 1e-3) / filter_pf;
      if (slow) vctrl += step_mv * 1e-3;
      else if (dll_force_slow) begin
        if (!early) step_mv += boost_ua * (UI * 1e-3) / filter_pf;
        vctrl -= step_mv * 1e-3;
      end else if (early) vctrl -= step_mv * 1e-3;
      else vctrl += step_mv * 1e-3;
      if (vctrl > vdd) vctrl = vdd;
    end
    if (dll_rst) foreach (steps[i]) steps[i] = vdd;
    else begin
      void'(steps.pop_front());
      steps.push_back(vctrl);
    end
    cell_ps <= cell_delay(seen());
    line_ps <= 8.0 * cell_delay(seen());
  end

  // CHECKS
  always @(posedge rck) begin
    if ($isunknown({dll_rst, dll_force_slow, dll_cp_code})) fail("dll", "control input unknown");
    if (vctrl < floor_v - FLOOR_BAND_V || vctrl > vdd + 1e-9) fail("dll", "VCTRL outside the floor's band to VDD");
  end

endmodule
