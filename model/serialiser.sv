// 4:1 serialiser: the word launched on a ck250 edge leaves bit 0 first, whole UIs after that edge.
`timescale 1ps/1fs
module serialiser (
  input  logic        ck250,
  input  longint      cycle,           // RCK edge behind this ck250 edge
  input  logic [31:0] tx_data
);
  import fradq_params::*;

  int          load_ui, receiver_ui, start_ui;
  real         delay_ps;
  logic [31:0] words [longint];
  bit          written [longint];      // words that the memory side takes as write data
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

  // WRITE MARK
  // The controller side marks a write word by the RCK edge behind the ck250 edge on which the
  // logic launches its bits 0 to 3. Bits 4 to 7 follow four UIs later.
  function automatic void mark_write(longint n);
    written[n + start_ui] = 1;
    written[n + 4 + start_ui] = 1;
  endfunction

  // WORD LOAD
  // Read one picosecond after the edge, because the circuit loads the word that the logic
  // launches on this edge and not the one before.
  always @(posedge ck250) begin
    automatic longint first = cycle + start_ui;
    #1;
    if ($isunknown(tx_data) && written.exists(first)) fail("serialiser", "tx_data of a write word unknown");
    if (first <= last_asked) fail("serialiser", $sformatf("word for RCK edge %0d taken after that bit was sent", first));
    words[first] = tx_data;
  end

  // Bits of every lane that leave on RCK edge n, and whether they belong to a write word.
  function automatic bit next_bits(longint n, output logic [7:0] lanes);
    longint first = n - ((n - start_ui) % 4 + 4) % 4;
    int     j = int'(n - first);
    bit     data;
    last_asked = n;
    lanes = '0;
    if (!words.exists(first)) return 0;
    data = written.exists(first);
    for (int b = 0; b < 8; b++) lanes[b] = words[first][b * 4 + j];
    if (j == 3) begin
      words.delete(first);
      if (data) written.delete(first);
    end
    return data;
  endfunction

endmodule
