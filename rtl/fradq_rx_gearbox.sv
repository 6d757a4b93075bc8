// Per-bit 4:8 receive gearbox with word alignment on the alignment word.
module fradq_rx_gearbox (
  input  logic       ck125,
  input  logic       ck250,
  input  logic       rst125_n,
  input  logic       rst250_n,
  input  logic [3:0] rx_data,      // index 0 oldest
  input  logic [3:0] rx_edge,
  input  logic       align_en,
  output logic [7:0] data_word,    // aligned, index 0 oldest
  output logic [7:0] edge_word,
  output logic       data_before,  // data bit just ahead of data_word[0]
  output logic [2:0] offset,
  output logic       aligned
);

  localparam logic [7:0] ALIGN_WORD = 8'h17;
  localparam int ALIGN_RUN = 16;
  localparam int BASE = 7;           // history index of the word at offset 0

  // CK250 CAPTURE
  logic [3:0] data_new, data_old, edge_new, edge_old;

  always_ff @(posedge ck250 or negedge rst250_n)
    if (!rst250_n) begin
      data_new <= '0;
      data_old <= '0;
      edge_new <= '0;
      edge_old <= '0;
    end else begin
      data_new <= rx_data;
      data_old <= data_new;
      edge_new <= rx_edge;
      edge_old <= edge_new;
    end

  // CK125 HISTORY
  // Three words of history, index 0 oldest. The word at offset o starts at index o + BASE.
  logic [23:0] data_hist, edge_hist;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      data_hist <= '0;
      edge_hist <= '0;
    end else begin
      data_hist <= {data_new, data_old, data_hist[23:8]};
      edge_hist <= {edge_new, edge_old, edge_hist[23:8]};
    end

  // ALIGNED WORDS
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      data_word   <= '0;
      edge_word   <= '0;
      data_before <= 1'b0;
    end else begin
      data_word   <= data_hist[5'(offset) + 5'(BASE) +: 8];
      edge_word   <= edge_hist[5'(offset) + 5'(BASE) +: 8];
      data_before <= data_hist[5'(offset) + 5'(BASE - 1)];
    end

  // ALIGNMENT
  logic [7:0] match;
  logic [2:0] candidate, lowest_match;
  logic [4:0] run;

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) match <= '0;
    else
      for (int o = 0; o < 8; o++)
        match[o] <= data_hist[o + BASE +: 8] == ALIGN_WORD;

  always_comb begin
    lowest_match = '0;
    for (int o = 7; o >= 0; o--)
      if (match[o]) lowest_match = 3'(o);
  end

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      offset    <= '0;
      candidate <= '0;
      run       <= '0;
      aligned   <= 1'b0;
    end else if (!align_en) begin
      run     <= '0;
      aligned <= 1'b0;
    end else if (!aligned) begin
      if (match[candidate]) begin
        run <= run + 5'd1;
        if (run == 5'(ALIGN_RUN - 1)) begin
          aligned <= 1'b1;
          offset  <= candidate;
        end
      end else begin
        candidate <= lowest_match;
        run       <= {4'd0, |match};
      end
    end

endmodule
