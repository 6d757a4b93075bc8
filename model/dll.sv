// Master DLL: bang-bang detector, pump into the filter capacitor and the cell delay against VCTRL.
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

  real      vdd, floor_v, unit_ua, boost_ua, filter_pf, duty, pd_offset_ps;
  real_list table_v, table_ps;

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
    vctrl   = vdd;
    cell_ps = cell_delay(vdd);
    line_ps = 8 * cell_ps;
    dll_pd  = 0;
    dll_pd3 = 0;
  end

  // DETECTOR FAULTS
  // Stimulus for the start-up failure cases, set by the testbench and off in every other run.
  // Once the forced-slow phase has ended, the detector that drives both the pump and dll_pd
  // reads early (1), late (2), or a square wave of fault_period RCK cycles (3).
  int  detector_fault = 0;
  int  fault_period = 32;
  bit  slow_seen = 0;
  int  fault_cycle = 0;

  // DETECTORS AND PUMP
  // dll_pd high means the line is early (tap 8 already high at the next tap 0 edge).
  real last_edge_ps = 0;

  always @(posedge rck) begin
    real delay, step_mv, current, period;
    bit  early;
    period = (last_edge_ps > 0) ? $realtime - last_edge_ps : UI;
    last_edge_ps = $realtime;
    delay = 8.0 * cell_delay(vctrl) + pd_offset_ps;
    early = high_at_next_edge(delay, period);

    if (dll_rst) slow_seen = 0;
    else if (dll_force_slow) slow_seen = 1;
    else if (slow_seen)
      case (detector_fault)
        1: early = 1;
        2: early = 0;
        3: begin
          early = fault_cycle < fault_period / 2;
          fault_cycle = (fault_cycle + 1) % fault_period;
        end
        default: ;
      endcase

    dll_pd  <= early;
    dll_pd3 <= high_at_next_edge(3.0 * cell_delay(vctrl), period);

    if (dll_rst) vctrl = vdd;
    else begin
      current = real'(dll_cp_code) * unit_ua;
      step_mv = current * (UI * 1e-3) / filter_pf;
      if (dll_force_slow) begin
        if (!early) step_mv += boost_ua * (UI * 1e-3) / filter_pf;
        vctrl -= step_mv * 1e-3;
      end else if (early) vctrl -= step_mv * 1e-3;
      else vctrl += step_mv * 1e-3;
      if (vctrl > vdd) vctrl = vdd;
      if (vctrl < floor_v) vctrl = floor_v;
    end
    cell_ps <= cell_delay(vctrl);
    line_ps <= 8.0 * cell_delay(vctrl);
  end

  // CHECKS
  always @(posedge rck) begin
    if ($isunknown({dll_rst, dll_force_slow, dll_cp_code})) fail("dll", "control input unknown");
    if (vctrl < floor_v - 1e-9 || vctrl > vdd + 1e-9) fail("dll", "VCTRL outside floor to VDD");
  end

endmodule
