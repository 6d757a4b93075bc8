// 1:4 deserialiser of one bit's data and edge samples, word phase fixed at the release as deser4 fixes it.
`timescale 1ps/1fs
module deserialiser #(parameter int BIT = 0) (
  input  logic       ck250,
  input  logic       rx_rst,
  input  longint     cycle,           // RCK edge behind this ck250 edge
  output logic [3:0] data_word,        // index 0 the oldest bit
  output logic [3:0] edge_word         // slot j: the boundary just before data bit j
);
  import fradq_params::*;

  localparam string NAME = $sformatf("deserialiser %0d", BIT);

  real    take_ps, capture_ps, aperture_ps, duty, channel_ps, divider_ps;
  real    launch_ps;                   // CK250 edge that launches the release, -1 until then
  bit     armed, released;
  int     countdown;                   // decisions before the next word clock
  int     phase;                       // decisions dropped after the take, a test setting of 0 to 3
  logic [3:0] data_buffer, edge_buffer;
  longint first_word;                  // ck250 edge index of word 0, -1 until known
  longint words_done;
  logic [3:0] ready_data [$];
  logic [3:0] ready_edge [$];
  real    ready_ps [$];
  real    edge_times [4];
  bit     edge_values [4];
  longint edge_bits [4];

  // RECENT DECISIONS
  // The shift register holds the last four decisions when the word clock first rises, so word 0
  // takes the decisions up to the one whose clock edge took the release. Decisions reach this
  // block up to three UI ahead of their instants, so the last eight are kept and the take is
  // found among them once the launch edge is known.
  localparam int KEPT = 8;
  real        kept_fall [KEPT];        // falling sck edge after each decision, oldest first
  bit         kept_data [KEPT];
  bit         kept_edge [KEPT];
  longint     kept_bit [KEPT];
  longint     kept_edge_bit [KEPT];
  int         kept;

  // LANE FIGURES OF WORD 0
  longint     word0_bit;               // bit of slot 0, as the memory side numbers it
  real        word0_capture_ps;
  int         word0_edge_shift;        // edge slot against the data slot, in bits

  initial begin
    take_ps     = get("deser_take_ps");
    capture_ps  = get("deser_capture_ps");
    aperture_ps = get("sampler_aperture_ps");
    duty        = get("sck_duty");
    channel_ps  = get("rck_channel_ps");
    divider_ps  = get("divider_delay_ps");
    begin
      real_list phases = get_fixed("deser_release_phase", 8);
      phase = $rtoi(phases[BIT]);
      if (phases[BIT] != phase || phase < 0 || phase > 3) stop("deser_release_phase must be 0 to 3");
    end
    if (take_ps < 0 || take_ps > UI || capture_ps < 0 || capture_ps > 3 * UI)
      stop("deserialiser timing out of range");
    data_word = '0;
    edge_word = '0;
    clear();
  end

  function automatic void clear();
    launch_ps = -1;
    armed = 0;
    released = 0;
    countdown = 0;
    first_word = -1;
    words_done = 0;
    word0_bit = -1;
    word0_capture_ps = -1;
    word0_edge_shift = 0;
    ready_data.delete();
    ready_edge.delete();
    ready_ps.delete();
    foreach (edge_times[i]) begin
      edge_times[i] = -1e30;
      edge_values[i] = 0;
      edge_bits[i] = -1;
    end
    kept = 0;
  endfunction

  // RESET AND LAUNCH
  // The launch flop takes rx_rst's fall on the next CK250 edge, and the take flop on the first
  // falling edge of the data sck at least take_ps after that edge. A decision reaches this block
  // up to three UI before its instant, so the launch edge is worked out ahead from the divider's
  // phase (CK250 rises divider_ps after every fourth RCK edge at the pad) rather than waited for.
  always @(rx_rst) begin
    if (rx_rst === 1'b0) begin
      longint n = longint'($ceil(($realtime - divider_ps) / UI));
      while (n % 4 != 0 || real'(n) * UI + divider_ps <= $realtime) n++;
      armed = 1;
      launch_ps = real'(n) * UI + divider_ps;
    end else clear();
  end

  // SAMPLES
  // An edge sample comes with the memory side's bit that follows the boundary it sampled.
  function automatic void add_edge(real sample_ps, bit value, longint bit_after);
    for (int i = 3; i > 0; i--) begin
      edge_times[i] = edge_times[i - 1];
      edge_values[i] = edge_values[i - 1];
      edge_bits[i] = edge_bits[i - 1];
    end
    edge_times[0] = sample_ps;
    edge_values[0] = value;
    edge_bits[0] = bit_after;
  endfunction

  // The edge sample of a data bit is the last one taken within the UI before it, which is
  // what the retime on the data clock gives for an edge tap four taps either side.
  function automatic int edge_before(real sample_ps, output bit value);
    real best = -1e30;
    int  found = -1;
    value = 0;
    for (int i = 0; i < 4; i++)
      if (edge_times[i] <= sample_ps && edge_times[i] > sample_ps - UI && edge_times[i] > best) begin
        best = edge_times[i];
        found = i;
      end
    if (found >= 0) value = edge_values[found];
    return found;
  endfunction

  // One decision of the data sampler at sample_ps, of the memory side's bit bit_index. The word
  // clock rises on the falling sck edge after the one that took the release, and on every fourth
  // falling edge from there.
  function automatic void add_data(real sample_ps, bit value, longint bit_index, logic [14:0] sel_d,
                                   logic [14:0] sel_e);
    bit edge_value;
    int held = edge_before(sample_ps, edge_value);

    if (kept == KEPT) begin
      for (int i = 0; i < KEPT - 1; i++) begin
        kept_fall[i] = kept_fall[i + 1];
        kept_data[i] = kept_data[i + 1];
        kept_edge[i] = kept_edge[i + 1];
        kept_bit[i] = kept_bit[i + 1];
        kept_edge_bit[i] = kept_edge_bit[i + 1];
      end
      kept--;
    end
    kept_fall[kept] = sample_ps - aperture_ps + duty * UI;
    kept_data[kept] = value;
    kept_edge[kept] = edge_value;
    kept_bit[kept] = bit_index;
    kept_edge_bit[kept] = held >= 0 ? edge_bits[held] : -1;
    kept++;

    if (!released) begin
      int take = -1;
      if (launch_ps < 0) return;
      for (int i = 0; i < kept && take < 0; i++)
        if (kept_fall[i] >= launch_ps + take_ps) take = i;
      if (take < 0) return;
      if (take < 3) fail(NAME, "the release is taken before four decisions are kept");
      if (sel_d != 15'd1 << 9 || sel_e != 15'd1 << 5)
        fail(NAME, $sformatf("released with data enables %015b and edge enables %015b", sel_d, sel_e));
      released = 1;
      countdown = phase;
      for (int i = take; i < kept; i++) count_decision(i);
      return;
    end
    if (held < 0) fail(NAME, $sformatf("no edge sample in the UI before %0.0f ps", sample_ps));
    count_decision(kept - 1);
  endfunction

  // A word forms from the four kept decisions ending at index when the word clock rises, on the
  // falling sck edge one UI after that decision's own.
  function automatic void count_decision(int index);
    if (countdown > 0) begin
      countdown--;
      return;
    end
    countdown = 3;
    if (index < 3) begin
      fail(NAME, "fewer than four decisions before the word clock");
      return;
    end
    ready_data.push_back({kept_data[index], kept_data[index - 1], kept_data[index - 2], kept_data[index - 3]});
    ready_edge.push_back({kept_edge[index], kept_edge[index - 1], kept_edge[index - 2], kept_edge[index - 3]});
    ready_ps.push_back(kept_fall[index] + UI);
    if (first_word < 0) begin
      first_word = longint'($ceil((kept_fall[index] + UI + capture_ps - divider_ps) / (4 * UI)));
      word0_bit = kept_bit[index - 3];
      word0_capture_ps = real'(first_word) * 4 * UI + divider_ps;
      word0_edge_shift = kept_edge_bit[index - 3] < 0 ? 99 : int'(kept_edge_bit[index - 3] - kept_bit[index - 3]);
    end
    if (ready_data.size() > 3) fail(NAME, "words pile up ahead of the capture");
  endfunction

  // Word latency as the transistor lane counts it: UI from the launch of word 0's first bit at the
  // memory end, one RCK channel ahead of RCK edge m at the pad, to the CK250 edge at which the logic
  // takes the word from the capture flops, one CK250 cycle after their own edge.
  function automatic int lane_latency_ui();
    if (word0_bit < 0) return -1;
    return int'($floor((word0_capture_ps + 4 * UI - (real'(word0_bit) * UI - channel_ps)) / UI));
  endfunction

  // CAPTURE ON THE COMMON CK250
  always @(posedge ck250) begin
    automatic longint edge_index = cycle / 4;
    if (released && first_word >= 0 && edge_index >= first_word) begin
      if (ready_data.size() == 0) fail(NAME, $sformatf("word %0d not ready at its capture edge", words_done));
      else begin
        if (ready_ps[0] > $realtime) fail(NAME, $sformatf("word %0d completes after its capture edge", words_done));
        data_word <= ready_data.pop_front();
        edge_word <= ready_edge.pop_front();
        void'(ready_ps.pop_front());
        words_done++;
      end
    end else if (!released) begin
      data_word <= '0;
      edge_word <= '0;
    end
  end

endmodule
