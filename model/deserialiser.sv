// 1:4 deserialiser of one bit's data and edge samples, word phase fixed at the release.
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

  real    release_ps, capture_ps, divider_ps, c2q_ps;
  real    reset_fall_ps;
  bit     released;
  int     slot;
  int     phase, skipped;              // samples dropped after the release, 0 to 3
  logic [3:0] data_buffer, edge_buffer;
  longint first_word;                  // ck250 edge index of word 0, -1 until known
  longint words_done;
  logic [3:0] ready_data [$];
  logic [3:0] ready_edge [$];
  real    ready_ps [$];
  real    edge_times [4];
  bit     edge_values [4];

  initial begin
    release_ps = get("deser_release_ps");
    capture_ps = get("deser_capture_ps");
    divider_ps = get("divider_delay_ps");
    c2q_ps     = get("sampler_c2q_ps");
    begin
      real_list phases = get_fixed("deser_release_phase", 8);
      phase = $rtoi(phases[BIT]);
      if (phases[BIT] != phase || phase < 0 || phase > 3) stop("deser_release_phase must be 0 to 3");
    end
    if (release_ps < 0 || release_ps > UI || capture_ps < 0 || capture_ps > 3 * UI)
      stop("deserialiser timing out of range");
    reset_fall_ps = -1;
    data_word = '0;
    edge_word = '0;
    clear();
  end

  function automatic void clear();
    released = 0;
    slot = 0;
    skipped = 0;
    first_word = -1;
    words_done = 0;
    ready_data.delete();
    ready_edge.delete();
    ready_ps.delete();
    foreach (edge_times[i]) begin
      edge_times[i] = -1e30;
      edge_values[i] = 0;
    end
  endfunction

  // RESET
  always @(rx_rst) begin
    if (rx_rst === 1'b0) reset_fall_ps = $realtime;
    else begin
      reset_fall_ps = -1;
      clear();
    end
  end

  // SAMPLES
  function automatic void add_edge(real sample_ps, bit value);
    for (int i = 3; i > 0; i--) begin
      edge_times[i] = edge_times[i - 1];
      edge_values[i] = edge_values[i - 1];
    end
    edge_times[0] = sample_ps;
    edge_values[0] = value;
  endfunction

  // The edge sample of a data bit is the last one taken within the UI before it, which is
  // what the retime on the data clock gives for an edge tap four taps either side.
  function automatic bit edge_before(real sample_ps);
    real best = -1e30;
    bit  value = 0;
    for (int i = 0; i < 4; i++)
      if (edge_times[i] <= sample_ps && edge_times[i] > sample_ps - UI && edge_times[i] > best) begin
        best = edge_times[i];
        value = edge_values[i];
      end
    if (best < -1e29 && released) fail(NAME, $sformatf("no edge sample in the UI before %0.0f ps", sample_ps));
    return value;
  endfunction

  function automatic void add_data(real sample_ps, bit value, logic [14:0] sel_d, logic [14:0] sel_e);
    if (!released) begin
      if (reset_fall_ps < 0 || sample_ps < reset_fall_ps + release_ps) return;
      if (sel_d != 15'd1 << 9 || sel_e != 15'd1 << 5)
        fail(NAME, $sformatf("released with data enables %015b and edge enables %015b", sel_d, sel_e));
      released = 1;
      slot = 0;
    end
    if (skipped < phase) begin
      skipped++;
      return;
    end
    data_buffer[slot] = value;
    edge_buffer[slot] = edge_before(sample_ps);
    slot++;
    if (slot == 4) begin
      real done_ps = sample_ps + c2q_ps;
      slot = 0;
      ready_data.push_back(data_buffer);
      ready_edge.push_back(edge_buffer);
      ready_ps.push_back(done_ps);
      if (first_word < 0) begin
        first_word = longint'($ceil((done_ps + capture_ps - divider_ps) / (4 * UI)));
      end
      if (ready_data.size() > 3) fail(NAME, "words pile up ahead of the capture");
    end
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
