// 4:1 serialiser: the word launched on a ck250 edge leaves bit 0 first, whole UIs after that edge.
`timescale 1ps/1fs
module serialiser (
  input  logic       ck250,
  input  longint     cycle,           // RCK edge behind this ck250 edge
  input  logic [31:0] tx_data,
  input  logic       tx_oe
);
  import fradq_params::*;

  int          load_ui, receiver_ui, start_ui;
  real         delay_ps;
  logic [31:0] words [longint];
  bit          enables [longint];
  longint      last_asked;

  // The circuit counts its load edges on ck1g, which lags RCK at the pads by the clock receiver.
  // No parameter holds the receiver alone, so the pad-to-ck250 delay rounded up to whole UIs
  // stands in for it, which never loads a word earlier than the circuit does.
  initial begin
    load_ui     = get_int("serialiser_load_ui");
    delay_ps    = get("tx_delay_ps");
    receiver_ui = int'($ceil(get("divider_delay_ps") / UI));
    start_ui    = load_ui + receiver_ui;
    if (load_ui < 3 || load_ui > 6 || delay_ps < 0 || delay_ps > 2 * UI) stop("serialiser timing out of range");
    last_asked = -1;
  end

  // WORD LOAD
  // Read one picosecond after the edge, because the circuit loads the word that the logic
  // launches on this edge and not the one before.
  always @(posedge ck250) begin
    automatic longint first = cycle + start_ui;
    #1;
    if ($isunknown(tx_oe) || (tx_oe && $isunknown(tx_data))) fail("serialiser", "tx_oe or tx_data unknown");
    if (first <= last_asked) fail("serialiser", $sformatf("word for RCK edge %0d taken after that bit was sent", first));
    words[first] = tx_data;
    enables[first] = tx_oe === 1'b1;
  end

  // Bit of a lane leaving on RCK edge n: driven (1) or not, and its value.
  function automatic bit driven(longint n, output logic [7:0] lanes);
    longint first = n - ((n - start_ui) % 4 + 4) % 4;
    int     j = int'(n - first);
    last_asked = n;
    lanes = '1;
    if (!words.exists(first)) return 0;
    for (int b = 0; b < 8; b++) lanes[b] = words[first][b * 4 + j];
    if (j == 3) begin
      bit on = enables[first];
      words.delete(first);
      enables.delete(first);
      return on;
    end
    return enables[first];
  endfunction

endmodule
