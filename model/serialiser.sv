// 4:1 serialiser: a ck250 word leaves bit 0 first, a fixed number of UIs after its ck250 edge.
`timescale 1ps/1fs
module serialiser (
  input  logic       ck250,
  input  longint     cycle,           // RCK edge behind this ck250 edge
  input  logic [31:0] tx_data,
  input  logic       tx_oe
);
  import fradq_params::*;

  int          load_ui;
  real         delay_ps;
  logic [31:0] words [longint];
  bit          enables [longint];
  longint      last_asked;

  initial begin
    load_ui  = get_int("serialiser_load_ui");
    delay_ps = get("tx_delay_ps");
    if (load_ui < 3 || load_ui > 6 || delay_ps < 0 || delay_ps > 2 * UI) stop("serialiser timing out of range");
    last_asked = -1;
  end

  always @(posedge ck250) begin
    automatic longint first = cycle + load_ui;
    if ($isunknown(tx_oe) || (tx_oe && $isunknown(tx_data))) fail("serialiser", "tx_oe or tx_data unknown");
    if (first <= last_asked) fail("serialiser", $sformatf("word for RCK edge %0d taken after that bit was sent", first));
    words[first] = tx_data;
    enables[first] = tx_oe === 1'b1;
  end

  // Bit of a lane leaving on RCK edge n: driven (1) or not, and its value.
  function automatic bit driven(longint n, output logic [7:0] lanes);
    longint first = n - ((n - load_ui) % 4 + 4) % 4;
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
