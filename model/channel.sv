// DQ channel of eight lanes: victim step and far-end crosstalk from each neighbour, in both directions.
`timescale 1ps/1fs
module channel;
  import fradq_params::*;

  localparam int TABLE = 8192;                     // longest step table
  localparam int EDGES = 80;                       // transitions kept a lane and direction
  localparam real LOOKBACK = 10 * UI;              // furthest a caller asks before the present
  localparam int READ = 0, WRITE = 1;

  real    sample_ps, span_ps, noise_mv, delay_ps;
  int     table_size;
  real    victim_step [TABLE];
  real    crosstalk_step [TABLE];

  // Each lane keeps its transitions (time and direction) and the settled level before them.
  // A transition settles once it is older than the span before the earliest instant that any
  // caller can still ask, so the sum at an instant does not depend on the order of the callers.
  real    edge_time [2][8][EDGES];
  real    edge_sign [2][8][EDGES];                 // +1 pulled low, -1 released
  int     oldest [2][8], count [2][8];
  real    settled [2][8];
  bit     last_low [2][8];
  longint newest [2][8];

  // STEP RESPONSES
  // The pulses hold only about 98 % of their area in the span, so the missing tail is added
  // to the victim step as a straight ramp and a transition older than the span counts as settled.
  function automatic void step_of(real_list pulse, bit victim);
    int stride = $rtoi(UI / sample_ps + 0.5);
    real missing;
    for (int k = 0; k < pulse.size(); k++) begin
      real sum = 0;
      for (int j = k; j >= 0; j -= stride) sum += pulse[j];
      if (victim) victim_step[k] = sum;
      else crosstalk_step[k] = sum;
    end
    if (victim) begin
      missing = 1.0 - victim_step[pulse.size() - 1];
      for (int k = 0; k < pulse.size(); k++) victim_step[k] += missing * k / (pulse.size() - 1);
    end
  endfunction

  initial begin
    real_list victim_pulse, crosstalk_pulse;
    sample_ps = get("pulse_step_ps");
    noise_mv = get("noise_mv");
    if (sample_ps <= 0 || UI / sample_ps != $floor(UI / sample_ps + 0.5)) stop("pulse_step_ps must divide the UI");
    if (noise_mv < 0) stop("noise_mv out of range");
    victim_pulse = get_list("pulse_victim");
    crosstalk_pulse = get_list("pulse_xtalk");
    if (crosstalk_pulse.size() != victim_pulse.size()) stop("pulse_victim and pulse_xtalk differ in length");
    if (victim_pulse.size() > TABLE) stop("pulses longer than the model's table");
    table_size = victim_pulse.size();
    step_of(victim_pulse, 1);
    step_of(crosstalk_pulse, 0);
    span_ps = sample_ps * (table_size - 1);
    if (span_ps < 4 * UI || span_ps > 48 * UI) stop("pulses must span 4 UI to 48 UI");
    delay_ps = 0;
    for (int k = 1; k < table_size; k++)
      if (victim_step[k - 1] < 0.5 && victim_step[k] >= 0.5) begin
        delay_ps = sample_ps * (k - 1 + (0.5 - victim_step[k - 1]) / (victim_step[k] - victim_step[k - 1]));
        break;
      end
    if (delay_ps <= 0) stop("victim step never reaches half its swing");
    foreach (newest[d, b]) begin
      newest[d][b] = -1;
      oldest[d][b] = 0;
      count[d][b] = 0;
      settled[d][b] = 0;
      last_low[d][b] = 0;
    end
  end

  function automatic real lookup(bit crosstalk, real tau);
    real position = tau / sample_ps;
    int  k = $rtoi(position);
    if (tau <= 0) return 0;
    if (k >= table_size - 1) return crosstalk ? crosstalk_step[table_size - 1] : victim_step[table_size - 1];
    if (crosstalk) return crosstalk_step[k] + (crosstalk_step[k + 1] - crosstalk_step[k]) * (position - k);
    return victim_step[k] + (victim_step[k + 1] - victim_step[k]) * (position - k);
  endfunction

  // BITS
  // A read bit is given by the time its edge crosses 50 % at the slice pad, a write bit by the
  // start of its edge at the slice driver.
  function automatic void push(int direction, int lane, longint m, bit pulled_low, real edge_time_ps);
    if (m != newest[direction][lane] + 1 && newest[direction][lane] >= 0)
      fail("channel", $sformatf("lane %0d bit %0d pushed out of order", lane, m));
    newest[direction][lane] = m;
    settle(direction, lane);
    if (pulled_low == last_low[direction][lane]) return;
    last_low[direction][lane] = pulled_low;
    if (count[direction][lane] == EDGES) begin
      fail("channel", $sformatf("lane %0d holds more than %0d transitions", lane, EDGES));
      return;
    end
    begin
      int i = (oldest[direction][lane] + count[direction][lane]) % EDGES;
      edge_time[direction][lane][i] = (direction == READ) ? edge_time_ps - delay_ps : edge_time_ps;
      edge_sign[direction][lane][i] = pulled_low ? 1.0 : -1.0;
      count[direction][lane]++;
    end
  endfunction

  function automatic void settle(int direction, int lane);
    real horizon = $realtime - LOOKBACK - span_ps;
    while (count[direction][lane] > 0 && edge_time[direction][lane][oldest[direction][lane]] <= horizon) begin
      settled[direction][lane] += edge_sign[direction][lane][oldest[direction][lane]];
      oldest[direction][lane] = (oldest[direction][lane] + 1) % EDGES;
      count[direction][lane]--;
    end
  endfunction

  // Share of the swing pulled low at the far pad, victim and crosstalk steps summed over
  // transitions. A transition older than the span adds its whole step to the victim and none to
  // a neighbour, as a settled one does. The older ones come first and their sum stays whole, so
  // the figure is the same to the last bit whether they have settled yet or not.
  function automatic real lane_share(int direction, int lane, real t, bit crosstalk);
    real share = crosstalk ? 0.0 : settled[direction][lane];
    if (t < $realtime - LOOKBACK)
      fail("channel", $sformatf("lane %0d asked for %0.1f ps, further back than the look-back", lane, t));
    for (int n = 0; n < count[direction][lane]; n++) begin
      int  i = (oldest[direction][lane] + n) % EDGES;
      real tau = t - edge_time[direction][lane][i];
      if (tau <= 0) break;
      if (tau >= span_ps) begin
        if (!crosstalk) share += edge_sign[direction][lane][i];
      end else share += edge_sign[direction][lane][i] * lookup(crosstalk, tau);
    end
    return share;
  endfunction

  function automatic real share(int direction, int lane, real t);
    real total = lane_share(direction, lane, t, 0);
    if (lane > 0) total += lane_share(direction, lane - 1, t, 1);
    if (lane < 7) total += lane_share(direction, lane + 1, t, 1);
    return total;
  endfunction

  function automatic real victim_share(int direction, int lane, real t);
    return lane_share(direction, lane, t, 0);
  endfunction

  function automatic real noise_v(inout longint unsigned state);
    return 1e-3 * noise_mv * gauss(state);
  endfunction

endmodule
