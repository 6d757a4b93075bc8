// Real-number model of the slice's analog side, eight bits wide, with its channel and memory side.
`timescale 1ps/1fs
module fradq_model (
  input  logic         divider_rst,    // reset of both clock dividers
  output logic         ck125,
  output logic         ck250,
  // DLL
  input  logic         dll_rst,
  input  logic         dll_force_slow,
  input  logic [3:0]   dll_cp_code,
  output logic         dll_pd,
  output logic         dll_pd3,
  // read path
  input  logic [119:0] rx_sel_d,
  input  logic [119:0] rx_sel_e,
  input  logic         rx_rst,
  input  logic         odt_en,
  input  logic [5:0]   vref_code,
  input  logic [5:0]   vref_edge_code,
  output logic [31:0]  rx_data,
  output logic [31:0]  rx_edge,
  // write path
  input  logic [31:0]  tx_data,
  input  logic         tx_oe,
  input  logic [5:0]   drv_pd_code,
  input  logic [5:0]   drv_pu_code,
  // ZQ
  input  logic         zq_en,
  input  logic [5:0]   zq_code,
  output logic         zq_cmp,
  // memory side
  input  logic [1:0]   mem_train
);
  import fradq_params::*;

  localparam int LOOKAHEAD = 6;        // bits the memory side runs ahead of the RCK edge
  localparam int CAPTURE_LAG = 8;      // UIs before a write bit is captured, so that its successors are sent

  logic   rck;
  longint cycle, divided_cycle;
  real    cycle_ps;
  real    vctrl, cell_ps, line_ps;
  real    vdd, edge_ramp_ps;

  // CLOCKS AND DLL
  rck_source u_rck (.divider_rst, .rck, .ck250, .ck125, .cycle, .edge_ps(cycle_ps), .divided_cycle);

  dll u_dll (.rck, .dll_rst, .dll_force_slow, .dll_cp_code, .dll_pd, .dll_pd3, .vctrl, .cell_ps, .line_ps);

  // SHARED BLOCKS
  channel u_channel ();
  pad u_pad (.odt_en, .drv_pd_code);
  zq u_zq (.rck, .zq_en, .zq_code, .zq_cmp);
  memory_side u_memory (.mem_train);
  serialiser u_serialiser (.ck250, .cycle(divided_cycle), .tx_data);

  initial begin
    vdd = get("vdd_v");
    edge_ramp_ps = get("tx_edge_ps");
    if (edge_ramp_ps <= 0 || edge_ramp_ps > UI) stop("tx_edge_ps out of range");
    #1 check_all_used();
  end

  // PAD VOLTAGE AT THE SLICE
  // Read data from the memory side, less the slice's own driver while it writes.
  real own_start [8][2];
  bit  own_low [8][2];

  initial foreach (own_start[b, i]) begin
    own_start[b][i] = 0;
    own_low[b][i] = 0;
  end

  function automatic real own_driver(int lane, real t);
    real ramp;
    if (t < own_start[lane][0]) return own_low[lane][1];
    ramp = (t - own_start[lane][0]) / edge_ramp_ps;
    if (ramp > 1) ramp = 1;
    return own_low[lane][1] + (real'(own_low[lane][0]) - real'(own_low[lane][1])) * ramp;
  endfunction

  function automatic real slice_pad_v(int lane, real t);
    return vdd - u_pad.read_swing_v() * u_channel.share(u_channel.READ, lane, t)
               - u_pad.write_swing_v() * own_driver(lane, t);
  endfunction

  // DRIVER ENABLE
  // The driver takes tx_oe straight from the logic, so its enable changes on the ck250 edge that
  // launches tx_oe and not with the serialiser's word. The oe path to the pad is taken to be as
  // long as a bit's, so the enable is compared with a bit's span from its RCK edge.
  real enable_time [$];
  bit  enable_value [$];

  initial begin
    enable_time.push_back(0);
    enable_value.push_back(0);
  end

  always @(posedge ck250) begin
    automatic real launch_ps = $realtime;
    #1;
    if ($isunknown(tx_oe)) fail("driver", "tx_oe unknown");
    else if (tx_oe !== enable_value[$]) begin
      enable_time.push_back(launch_ps);
      enable_value.push_back(tx_oe);
    end
  end

  // The enable at t as far as the logic has launched it.
  function automatic bit enable_at(real t);
    bit on = enable_value[0];
    foreach (enable_time[i]) if (enable_time[i] <= t) on = enable_value[i];
    return on;
  endfunction

  // Whether the enable stays on from t to t + UI. Changes before t are dropped, so calls must
  // come in time order.
  function automatic bit enable_through(real t);
    bit on;
    while (enable_time.size() > 1 && enable_time[1] <= t) begin
      void'(enable_time.pop_front());
      void'(enable_value.pop_front());
    end
    on = enable_value[0];
    foreach (enable_time[i]) if (enable_time[i] > t && enable_time[i] < t + UI && !enable_value[i]) on = 0;
    return on;
  endfunction

  // SOURCES, ON THE RISING RCK EDGE
  // The memory side runs LOOKAHEAD bits ahead and the serialiser TX_AHEAD, so that every bit that
  // reaches a sampler before its instant is known when it samples. The slice's own pad takes the
  // enable known by then, which can trail tx_oe by up to three UIs. Only read samples near a
  // write see that, and the logic uses none of them. The write bits go to the channel
  // TX_BEHIND UIs late, once the enable over their whole span is known. They leave at their
  // nominal times, without the RCK jitter.
  localparam int TX_AHEAD = 2;
  localparam int TX_BEHIND = 2;

  logic [7:0] sent_lanes [longint];
  bit         sent_written [longint];
  bit         write_on [longint];
  real        write_start [longint];

  always @(posedge rck) begin
    logic [7:0] lanes;
    automatic longint     m = cycle + LOOKAHEAD;
    automatic longint     n = cycle + TX_AHEAD;
    automatic longint     k = cycle - TX_BEHIND;
    bit         on;

    lanes = u_memory.next_bits(m);
    for (int b = 0; b < 8; b++) u_channel.push(u_channel.READ, b, m, !lanes[b], u_memory.edge_ps(b, m));

    // own pad
    sent_written[n] = u_serialiser.next_bits(n, lanes);
    sent_lanes[n] = lanes;
    on = enable_at((real'(n) + 0.5) * UI);
    for (int b = 0; b < 8; b++) begin
      own_start[b][1] = own_start[b][0];
      own_low[b][1] = own_low[b][0];
      own_start[b][0] = real'(n) * UI + u_serialiser.delay_ps;
      own_low[b][0] = on && !lanes[b];
    end

    // line to the memory side
    if (sent_lanes.exists(k)) begin
      automatic bit held = enable_through(real'(k) * UI);
      on = enable_at((real'(k) + 0.5) * UI);
      if (sent_written[k] && !held)
        fail("driver", $sformatf("bit %0d of a write word left the serialiser with the driver off", k));
      write_on[k] = sent_written[k];
      write_start[k] = real'(k) * UI + u_serialiser.delay_ps;
      for (int b = 0; b < 8; b++) u_channel.push(u_channel.WRITE, b, k, on && !sent_lanes[k][b], write_start[k]);
      sent_lanes.delete(k);
      sent_written.delete(k);
    end
  end

  // WRITE CAPTURE, ON THE FALLING RCK EDGE
  // The memory samples each bit of a write word at its eye centre against the middle of the
  // write swing, whether the driver is on or not.
  longint unsigned capture_state;
  initial capture_state = seed_for(7, 0);

  always @(negedge rck) begin
    automatic longint k = cycle - CAPTURE_LAG;
    if (write_on.exists(k)) begin
      if (write_on[k]) begin
        logic [7:0] lanes;
        automatic real        swing = u_pad.write_swing_v();
        automatic real        t = write_start[k] + u_channel.delay_ps + 0.5 * UI;
        for (int b = 0; b < 8; b++)
          lanes[b] = vdd - swing * u_channel.share(u_channel.WRITE, b, t) + u_channel.noise_v(capture_state)
                     > vdd - 0.5 * swing;
        u_memory.capture(lanes);
      end
      write_on.delete(k);
      write_start.delete(k);
    end
  end

  // EYE AT THE DATA SLICER
  // While eye_on is set, every data sample adds its noise-free pad voltage, with and without
  // the neighbours' crosstalk, to the extremes of its sent bit.
  bit  eye_on;
  real one_low [8], zero_high [8], quiet_one_low [8], quiet_zero_high [8];
  real phase_low [8], phase_high [8];      // sampling instant less the bit centre
  int  eye_samples [8];

  initial begin
    eye_on = 0;
    clear_eye();
  end

  function automatic void clear_eye();
    for (int b = 0; b < 8; b++) begin
      one_low[b] = 1e9;
      zero_high[b] = -1e9;
      quiet_one_low[b] = 1e9;
      quiet_zero_high[b] = -1e9;
      phase_low[b] = 1e9;
      phase_high[b] = -1e9;
      eye_samples[b] = 0;
    end
  endfunction

  function automatic void add_eye(int lane, real t);
    bit     known, value;
    real    v, quiet, phase;
    longint m = longint'($floor((t - u_memory.offset_ps(lane, t)) / UI));
    value = u_memory.sent_bit(lane, m, known);
    if (!known) return;
    phase = t - u_memory.offset_ps(lane, t) - (real'(m) + 0.5) * UI;
    if (phase < phase_low[lane]) phase_low[lane] = phase;
    if (phase > phase_high[lane]) phase_high[lane] = phase;
    v = slice_pad_v(lane, t);
    quiet = vdd - u_pad.read_swing_v() * u_channel.victim_share(u_channel.READ, lane, t)
                - u_pad.write_swing_v() * own_driver(lane, t);
    if (value) begin
      if (v < one_low[lane]) one_low[lane] = v;
      if (quiet < quiet_one_low[lane]) quiet_one_low[lane] = quiet;
    end else begin
      if (v > zero_high[lane]) zero_high[lane] = v;
      if (quiet > quiet_zero_high[lane]) quiet_zero_high[lane] = quiet;
    end
    eye_samples[lane]++;
  endfunction

  // SCAN TRACE
  // While trace_on is set, each data sample's instant less its bit centre is followed across the
  // bit boundaries without wrapping, so a range beyond half a UI shows a boundary crossed.
  bit  trace_on;
  bit  trace_started [8];
  real trace_low [8], trace_high [8], trace_last [8], trace_phase [8];

  initial begin
    trace_on = 0;
    clear_trace();
  end

  function automatic void clear_trace();
    for (int b = 0; b < 8; b++) begin
      trace_started[b] = 0;
      trace_low[b] = 1e9;
      trace_high[b] = -1e9;
    end
  endfunction

  function automatic void add_trace(int lane, real t);
    real from_start = t - u_memory.offset_ps(lane, t);
    real phase = from_start - UI * ($floor(from_start / UI) + 0.5);
    real change;
    if (!trace_started[lane]) begin
      trace_started[lane] = 1;
      trace_phase[lane] = phase;
    end else begin
      change = phase - trace_last[lane];
      trace_phase[lane] += change - UI * $floor(change / UI + 0.5);
    end
    trace_last[lane] = phase;
    if (trace_phase[lane] < trace_low[lane]) trace_low[lane] = trace_phase[lane];
    if (trace_phase[lane] > trace_high[lane]) trace_high[lane] = trace_phase[lane];
  endfunction

  // DATA SAMPLER FAULT
  // A testbench sets data_wrong to invert every data decision while it is set.
  bit data_wrong;
  initial data_wrong = 0;

  // The memory side's bit whose window at the slice pad holds instant t; with a half UI added, the bit
  // after the nearest boundary.
  function automatic longint bit_at(int lane, real t, real shift);
    return longint'($floor((t - u_memory.offset_ps(lane, t)) / UI + shift));
  endfunction

  // PER-BIT READ PATH
  // Samples are taken on the falling RCK edge from the mux edges found on the rising one.
  for (genvar b = 0; b < 8; b++) begin : bits
    real             tap_ps [15];
    real             vref_v, vref_edge_v;
    int              data_count, edge_count;
    real             data_edges [2];
    real             edge_edges [2];
    longint unsigned noise_state;

    delay_line #(.BIT(b)) u_line (.rck, .cell_ps, .tap_ps);
    tap_mux #(.BIT(b), .EDGE(0)) u_data_mux (.rck, .ck250, .sel(rx_sel_d[b * 15 +: 15]), .cycle_ps,
                                             .tap_ps, .count(data_count), .edge_ps(data_edges));
    tap_mux #(.BIT(b), .EDGE(1)) u_edge_mux (.rck, .ck250, .sel(rx_sel_e[b * 15 +: 15]), .cycle_ps,
                                             .tap_ps, .count(edge_count), .edge_ps(edge_edges));
    vref #(.BIT(b)) u_vref (.rck, .vref_code, .vref_edge_code, .vref_v, .vref_edge_v);
    sampler #(.BIT(b), .EDGE(0)) u_data_sampler ();
    sampler #(.BIT(b), .EDGE(1)) u_edge_sampler ();
    deserialiser #(.BIT(b)) u_deser (.ck250, .rx_rst, .cycle(divided_cycle), .data_word(rx_data[b * 4 +: 4]),
                                     .edge_word(rx_edge[b * 4 +: 4]));

    initial noise_state = seed_for(8, b);

    always @(negedge rck) begin
      for (int i = 0; i < edge_count && i < 2; i++) begin
        automatic real t = u_edge_sampler.instant_ps(edge_edges[i]);
        automatic real v = slice_pad_v(b, t) + u_channel.noise_v(noise_state);
        u_deser.add_edge(t, u_edge_sampler.decide(v, vref_edge_v), bit_at(b, t, 0.5));
      end
      if (data_count == 1) begin
        automatic real t = u_data_sampler.instant_ps(data_edges[0]);
        automatic real v = slice_pad_v(b, t) + u_channel.noise_v(noise_state);
        if (eye_on) add_eye(b, t);
        if (trace_on) add_trace(b, t);
        u_deser.add_data(t, u_data_sampler.decide(v, vref_v) ^ data_wrong, bit_at(b, t, 0.0), rx_sel_d[b * 15 +: 15],
                         rx_sel_e[b * 15 +: 15]);
      end else if (u_deser.released)
        fail($sformatf("data mux %0d", b), $sformatf("%0d sampling edges in one RCK cycle", data_count));
    end
  end

endmodule
