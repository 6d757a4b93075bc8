// Per-bit PRBS7/PRBS31 generator and self-synchronising checker.
module fradq_prbs #(
  parameter int BIT = 0
) (
  input  logic        ck125,
  input  logic        rst125_n,
  // checker
  input  logic [7:0]  rx_word,        // index 0 oldest
  input  logic        rx_prbs31,
  input  logic        count_en,
  input  logic        clear,
  output logic        word_error,
  output logic [23:0] errors,
  // generator
  input  logic        tx_prbs31,
  input  logic        advance,
  output logic [7:0]  tx_word
);

  localparam logic [30:0] SEED = {7'(BIT + 1), 24'h5AC396};

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int i = 0; i < 8; i++) ones += {3'd0, bits[i]};
  endfunction

  // CHECKER
  // Stream index 31 + i holds word bit i, and indices below hold the 31 bits before it.
  logic [30:0] rx_hist;
  logic [38:0] rx_stream;
  logic [7:0]  error_bits, error_held;
  logic [3:0]  error_count;
  logic        count_held, counted;

  assign rx_stream = {rx_word, rx_hist};

  // An all-zero stream satisfies the recurrence, so a run of zeros longer than the sequence
  // holds is an error too. Otherwise a slicer that reads only zeros would pass the eye scan.
  always_comb
    for (int i = 0; i < 8; i++)
      error_bits[i] = (rx_stream[31 + i] ^ (rx_prbs31 ? rx_stream[3 + i] ^ rx_stream[i]
                                                      : rx_stream[25 + i] ^ rx_stream[24 + i]))
                    || (rx_prbs31 ? rx_stream[i + 1 +: 31] == '0 : rx_stream[25 + i +: 7] == '0);

  // The count of a word's errors comes a cycle after word_error, and its enable with it.
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      rx_hist     <= '0;
      error_held  <= '0;
      error_count <= '0;
      word_error  <= 1'b0;
      count_held  <= 1'b0;
      counted     <= 1'b0;
    end else begin
      rx_hist     <= rx_stream[38:8];
      error_held  <= error_bits;
      error_count <= ones(error_held);
      word_error  <= |error_bits;
      count_held  <= count_en;
      counted     <= count_held;
    end

  // ERROR COUNTER
  logic [24:0] error_sum;

  assign error_sum = {1'b0, errors} + {21'd0, error_count};

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) errors <= '0;
    else if (clear) errors <= '0;
    else if (counted) errors <= error_sum[24] ? '1 : error_sum[23:0];

  // GENERATOR
  logic [30:0] tx_hist;
  logic [38:0] tx_stream;

  always_comb begin
    tx_stream = {8'd0, tx_hist};
    for (int i = 0; i < 8; i++)
      tx_stream[31 + i] = tx_prbs31 ? tx_stream[3 + i] ^ tx_stream[i]
                                    : tx_stream[25 + i] ^ tx_stream[24 + i];
  end

  assign tx_word = tx_stream[38:31];

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) tx_hist <= SEED;
    else if (advance) tx_hist <= tx_stream[38:8];

endmodule
