// 8:4 transmit gearbox with output enable and termination control.
module fradq_tx_gearbox #(
  parameter int BITS = 8
) (
  input  logic              ck125,
  input  logic              ck250,
  input  logic              rst125_n,
  input  logic              rst250_n,
  input  logic              wr_en,
  input  logic [BITS*8-1:0] wr_word,     // bit b in [b*8 +: 8], index 0 sent first
  input  logic              odt_on,
  output logic [BITS*4-1:0] tx_data,
  output logic              tx_oe,
  output logic              odt_en
);

  // CK125 STAGE
  logic [BITS*8-1:0] word;
  logic              word_valid, word_valid_last, toggle;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      word            <= '0;
      word_valid      <= 1'b0;
      word_valid_last <= 1'b0;
      toggle          <= 1'b0;
    end else begin
      word            <= wr_en ? wr_word : '0;
      word_valid      <= wr_en;
      word_valid_last <= word_valid;
      toggle          <= !toggle;
    end

  // CK125 PHASE ON CK250
  // phase_now and phase_last differ only in the CK250 cycle that ends on a CK125 edge.
  logic phase_now, phase_last, late_half;

  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      phase_now  <= 1'b0;
      phase_last <= 1'b0;
    end else begin
      phase_now  <= toggle;
      phase_last <= phase_now;
    end

  assign late_half = phase_now ^ phase_last;

  // CK250 OUTPUT
  // The first half leaves on the CK250 edge in the middle of a CK125 cycle, the second on the
  // next CK125 edge, before the word register changes.
  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      tx_data <= '0;
      tx_oe   <= 1'b0;
      odt_en  <= 1'b0;
    end else begin
      for (int b = 0; b < BITS; b++)
        tx_data[b*4 +: 4] <= late_half ? word[b*8 + 4 +: 4] : word[b*8 +: 4];
      tx_oe  <= word_valid;
      odt_en <= odt_on && !word_valid && !word_valid_last;
    end

endmodule
