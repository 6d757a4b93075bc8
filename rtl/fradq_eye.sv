// Per-bit eye scan result: error-free VREF ranges by offset and the chosen offset.
module fradq_eye (
  input  logic              ck125,
  input  logic              rst125_n,
  input  logic              scan_clear,
  input  logic              count_en,     // this word belongs to a scan point
  input  logic              point_last,   // last word of the point
  input  logic [5:0]        code,         // VREF code of the point
  input  logic [2:0]        offset_index, // 0 to 4 for offsets -2 to +2
  input  logic              descending,   // codes of this offset run from 63 down
  input  logic              word_error,
  output logic signed [2:0] chosen_offset,
  output logic [5:0]        vref_low,
  output logic [6:0]        vref_width,
  output logic [6:0]        opening,
  output logic              no_eye
);

  // RUNS OF ERROR-FREE CODES
  // Each offset comes in two halves, from the middle code up and from just below it down, and only
  // the error-free run from each half's first code counts. The two runs join at the middle.
  logic [6:0] best_width [5];
  logic [5:0] best_low [5];
  logic [6:0] run_width, run_new, up_width;
  logic [5:0] run_first, first_new, up_first;
  logic       run_live, half_start, point_error, point_ok, half_end;

  assign point_ok  = !(point_error || word_error) && (run_live || half_start);
  assign run_new   = point_ok ? run_width + 7'd1 : run_width;
  assign first_new = half_start ? code : run_first;
  assign half_end  = code == (descending ? 6'd0 : 6'd63);

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      point_error <= 1'b0;
      run_width   <= '0;
      run_first   <= '0;
      run_live    <= 1'b0;
      half_start  <= 1'b1;
      up_width    <= '0;
      up_first    <= '0;
      for (int o = 0; o < 5; o++) begin
        best_width[o] <= '0;
        best_low[o]   <= '0;
      end
    end else if (scan_clear) begin
      point_error <= 1'b0;
      run_width   <= '0;
      run_first   <= '0;
      run_live    <= 1'b0;
      half_start  <= 1'b1;
      up_width    <= '0;
      up_first    <= '0;
      for (int o = 0; o < 5; o++) begin
        best_width[o] <= '0;
        best_low[o]   <= '0;
      end
    end else if (point_last) begin
      point_error <= 1'b0;
      if (half_end) begin
        run_width  <= '0;
        run_live   <= 1'b0;
        half_start <= 1'b1;
        if (!descending) begin
          up_width <= run_new;
          up_first <= first_new;
        end else begin
          best_width[offset_index] <= up_width + run_new;
          best_low[offset_index]   <= run_new != 7'd0 ? 6'(first_new - 6'(run_new) + 6'd1) : up_first;
        end
      end else begin
        run_width  <= run_new;
        run_first  <= first_new;
        run_live   <= point_ok;
        half_start <= 1'b0;
      end
    end else if (count_en && word_error) begin
      point_error <= 1'b1;
    end

  // CHOICE
  // Each candidate offset is ranked by the smaller opening of itself and its earlier neighbour.
  // The scan runs under the edge loop, so every opening already holds the loop's dither and
  // tracking error, and a later neighbour would count the late side twice. The earlier neighbour
  // stays, because the crosstalk peaks before the edge-centred tap and a point of 16 words
  // meets its worst patterns far less often than a long read does.
  // Offset -1 or +1 replaces 0 only when it is clearly better: its rank is more than MARGIN codes
  // above 0's, or its rank is no more than MARGIN below and its own opening more than MARGIN above.
  // Openings a few codes apart are within the scan's resolution, and a bit whose neighbours
  // switch with it closes on the late side, where the rank does not look. An offset whose own
  // opening is under half the widest of the three is never chosen while one at least that wide
  // exists. Between two clear offsets the higher rank wins, then the larger own opening, then -1.
  localparam int MARGIN = 4;

  function automatic logic [6:0] smaller(input logic [6:0] a, input logic [6:0] b);
    smaller = a < b ? a : b;
  endfunction

  // Twice an opening is at least the widest of the three when it is at least each of the other
  // two, so the guard needs no maximum ahead of its comparisons.
  function automatic logic half_wide(input logic [6:0] own, input logic [6:0] a, input logic [6:0] b);
    half_wide = {own, 1'b0} >= {1'b0, a} && {own, 1'b0} >= {1'b0, b};
  endfunction

  // An offset's rank and own opening against offset 0's.
  function automatic logic clearly_better(input logic [6:0] rank, input logic [6:0] own,
                                          input logic [6:0] rank_centre, input logic [6:0] own_centre);
    clearly_better = {1'b0, rank} > {1'b0, rank_centre} + 8'(MARGIN)
                  || ({1'b0, rank} + 8'(MARGIN) >= {1'b0, rank_centre}
                      && {1'b0, own} > {1'b0, own_centre} + 8'(MARGIN));
  endfunction

  logic [6:0] rank_minus, rank_zero, rank_plus;
  logic       wide_minus, wide_zero, wide_plus;
  logic [6:0] rank_minus_q, rank_zero_q, rank_plus_q;
  logic       wide_minus_q, wide_zero_q, wide_plus_q;
  logic       clear_minus, clear_plus, minus_first;

  assign rank_minus = smaller(best_width[0], best_width[1]);
  assign rank_zero  = smaller(best_width[1], best_width[2]);
  assign rank_plus  = smaller(best_width[2], best_width[3]);
  assign wide_minus = half_wide(best_width[1], best_width[2], best_width[3]);
  assign wide_zero  = half_wide(best_width[2], best_width[1], best_width[3]);
  assign wide_plus  = half_wide(best_width[3], best_width[1], best_width[2]);

  // The ranks and guards are registered, so the choice follows the openings two cycles after a
  // half ends.
  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      rank_minus_q <= '0;
      rank_zero_q  <= '0;
      rank_plus_q  <= '0;
      wide_minus_q <= 1'b0;
      wide_zero_q  <= 1'b0;
      wide_plus_q  <= 1'b0;
    end else begin
      rank_minus_q <= rank_minus;
      rank_zero_q  <= rank_zero;
      rank_plus_q  <= rank_plus;
      wide_minus_q <= wide_minus;
      wide_zero_q  <= wide_zero;
      wide_plus_q  <= wide_plus;
    end

  assign clear_minus = wide_minus_q && (!wide_zero_q
                       || clearly_better(rank_minus_q, best_width[1], rank_zero_q, best_width[2]));
  assign clear_plus  = wide_plus_q && (!wide_zero_q
                       || clearly_better(rank_plus_q, best_width[3], rank_zero_q, best_width[2]));
  assign minus_first = {rank_minus_q, best_width[1]} >= {rank_plus_q, best_width[3]};

  always_ff @(posedge ck125 or negedge rst125_n)
    if (!rst125_n) begin
      chosen_offset <= '0;
      vref_low      <= '0;
      vref_width    <= '0;
      opening       <= '0;
      no_eye        <= 1'b1;
    end else if (clear_minus && (!clear_plus || minus_first)) begin
      chosen_offset <= -3'sd1;
      vref_low      <= best_low[1];
      vref_width    <= best_width[1];
      opening       <= rank_minus_q;
      no_eye        <= best_width[1] == 7'd0;
    end else if (clear_plus) begin
      chosen_offset <= 3'sd1;
      vref_low      <= best_low[3];
      vref_width    <= best_width[3];
      opening       <= rank_plus_q;
      no_eye        <= best_width[3] == 7'd0;
    end else begin
      chosen_offset <= 3'sd0;
      vref_low      <= best_low[2];
      vref_width    <= best_width[2];
      opening       <= rank_zero_q;
      no_eye        <= best_width[2] == 7'd0;
    end

endmodule
