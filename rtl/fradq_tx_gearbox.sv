// 8:4 transmit gearbox with the driver's output enable and termination control.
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

  // The serialiser loads a word on the third ck1g edge after the one that raised the CK250 edge
  // launching it, so its last bit ends on the seventh (the eighth if a slow corner makes the load
  // slip one edge). tx_oe is held two CK250 cycles after the last launch and falls 12 UI after it,
  // which leaves at least 4 UI. It rises one cycle ahead of the first launch, and tx_data runs one
  // CK250 cycle behind the gearbox for that, because wr_en is not known any earlier.
  localparam int PREAMBLE  = 1;
  localparam int POSTAMBLE = 2;

  // CK125 STAGE
  logic [BITS*8-1:0] word;
  logic              word_valid, toggle;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      word       <= '0;
      word_valid <= 1'b0;
      toggle     <= 1'b0;
    end else begin
      word       <= wr_en ? wr_word : '0;
      word_valid <= wr_en;
      toggle     <= !toggle;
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

  // CK250 HALVES
  // The first half is taken on the CK250 edge in the middle of a CK125 cycle, the second on the
  // next CK125 edge, before the word register changes. Each half then waits PREAMBLE cycles.
  logic [BITS*4-1:0]              half_line  [PREAMBLE];
  logic [PREAMBLE+POSTAMBLE-1:0]  valid_line;            // newest first
  logic                           drive;

  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      for (int i = 0; i < PREAMBLE; i++) half_line[i] <= '0;
      valid_line <= '0;
    end else begin
      for (int b = 0; b < BITS; b++)
        half_line[0][b*4 +: 4] <= late_half ? word[b*8 + 4 +: 4] : word[b*8 +: 4];
      for (int i = 1; i < PREAMBLE; i++) half_line[i] <= half_line[i-1];
      valid_line <= {valid_line[PREAMBLE+POSTAMBLE-2:0], word_valid};
    end

  // OUTPUTS
  // The driver is on from PREAMBLE cycles before a half leaves on tx_data to POSTAMBLE cycles
  // after it, and the termination is off whenever the driver is on.
  assign drive = word_valid || |valid_line;

  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      tx_data <= '0;
      tx_oe   <= 1'b0;
      odt_en  <= 1'b0;
    end else begin
      tx_data <= half_line[PREAMBLE-1];
      tx_oe   <= drive;
      odt_en  <= odt_on && !drive;
    end

endmodule
