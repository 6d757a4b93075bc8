// 15:1 tap mux: each tap gated by its own enable, the gated taps ORed.
`timescale 1ps/1fs
module tap_mux #(parameter int BIT = 0, parameter bit EDGE = 0) (
  input  logic        rck,
  input  logic        ck250,
  input  logic [14:0] sel,
  input  real         cycle_ps,        // time of this RCK edge at the pad
  input  real         tap_ps [15],
  output int          count,           // rising edges of the OR in this cycle
  output real         edge_ps [2]      // their times
);
  import fradq_params::*;

  localparam string NAME = EDGE ? "edge" : "data";

  real         mux_ps, high_ps;
  logic [14:0] sampled, gate, gate_before;
  real         previous_ps;
  real         previous_taps [15];

  initial begin
    mux_ps = get(EDGE ? "edge_mux_delay_ps" : "mux_delay_ps");
    high_ps = get("tap0_duty") * UI;
    if (mux_ps < 0) stop({NAME, " mux delay out of range"});
    sampled = '0;
    gate = '0;
    gate_before = '0;
    previous_ps = 0;
    count = 0;
    edge_ps[0] = 0;
    edge_ps[1] = 0;
  end

  function automatic bit neighbours(int a, int b);
    return (b - a == 1) || (EDGE && a == 0 && b == 7);
  endfunction

  function automatic bit legal(logic [14:0] vector);
    int first = -1, second = -1;
    if ($countones(vector) == 1) return 1;
    if ($countones(vector) != 2) return 0;
    for (int k = 0; k < 15; k++) if (vector[k]) begin
      if (first < 0) first = k;
      else second = k;
    end
    return neighbours(first, second);
  endfunction

  // OR OF THE GATED TAPS
  // A tap edge adds a rising edge only if no gated tap of this or the last cycle is high then.
  // The gates are the enables sampled two cycles before, as each tap takes its own enable on its
  // rising edge, passes it through a second flop stage on the next, and gates with it while low.
  always @(posedge rck) begin
    real candidates [30];
    bit  mine [30];
    automatic int  total = 0, found = 0;
    real times [2];
    for (int k = 0; k < 15; k++) begin
      if (gate_before[k]) begin
        candidates[total] = previous_ps + previous_taps[k] + mux_ps;
        mine[total] = 0;
        total++;
      end
      if (gate[k]) begin
        candidates[total] = cycle_ps + tap_ps[k] + mux_ps;
        mine[total] = 1;
        total++;
      end
    end
    times[0] = 0;
    times[1] = 0;
    for (int i = 0; i < total; i++) if (mine[i]) begin
      automatic bit masked = 0;
      for (int j = 0; j < total; j++)
        if (j != i && candidates[j] < candidates[i] && candidates[i] <= candidates[j] + high_ps) masked = 1;
      if (!masked) begin
        if (found < 2) times[found] = candidates[i];
        found++;
      end
    end
    if (found > 1 && times[1] < times[0]) begin
      automatic real swap = times[0];
      times[0] = times[1];
      times[1] = swap;
    end
    count <= found;
    edge_ps[0] <= times[0];
    edge_ps[1] <= times[1];
    gate_before <= gate;
    previous_ps <= cycle_ps;
    previous_taps <= tap_ps;
    gate <= sampled;
    sampled <= sel;
    if (found > 2) fail($sformatf("%s mux %0d", NAME, BIT), "more than two edges in one cycle");
  end

  // ENABLE CHECKS
  // Every vector holds one tap or two phase neighbours, every change is one step, and a pair
  // is held over at least one ck250 cycle.
  logic [14:0] last_sel;
  int          pair_cycles;
  initial begin
    last_sel = '0;
    pair_cycles = 0;
  end

  always @(negedge ck250) begin
    if ($isunknown(sel)) fail($sformatf("%s mux %0d", NAME, BIT), "enable vector unknown");
    else begin
      if (!legal(sel))
        fail($sformatf("%s mux %0d", NAME, BIT), $sformatf("illegal enable vector %015b", sel));
      if (sel != last_sel && last_sel != '0 && legal(last_sel)) begin
        automatic bit one_step = ($countones(last_sel) == 1 && $countones(sel) == 2 && (sel & last_sel) == last_sel)
                    || ($countones(last_sel) == 2 && $countones(sel) == 1 && (sel & last_sel) == sel);
        if (!one_step)
          fail($sformatf("%s mux %0d", NAME, BIT), $sformatf("step %015b to %015b is not a single step", last_sel, sel));
        if ($countones(last_sel) == 2 && pair_cycles < 1)
          fail($sformatf("%s mux %0d", NAME, BIT), "pair released before a whole ck250 cycle");
      end
      pair_cycles = ($countones(sel) != 2) ? 0 : (sel == last_sel) ? pair_cycles + 1 : 1;
      last_sel = sel;
    end
  end

endmodule
