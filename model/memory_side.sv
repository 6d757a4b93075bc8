// Memory side of eight DQ lanes: read data sources with skew, wander and jitter, and write capture.
`timescale 1ps/1fs
module memory_side (
  input logic [1:0] mem_train
);
  import fradq_params::*;

  localparam logic [7:0] ALIGNMENT_WORD = 8'h17;

  real             skew_ui [8];
  real             wander_ui, wander_hz, wander_rad, jitter_ps, path_ps;
  logic [6:0]      prbs7 [8];
  logic [30:0]     prbs31 [8];
  logic [7:0]      read_bits [longint];          // lanes by bit index at the pad
  logic [7:0]      sent [256];                   // last bits sent, by index modulo 256
  longint          sent_index [256];
  longint unsigned state, pattern_state;
  bit              no_pattern;                   // set by a testbench: random bits in place of the training PRBS
  logic [7:0]      captured [$];                 // write bits as received, lanes by bit
  int              capture_errors;

  initial begin
    real_list skews = get_fixed("skew_ui", 8);
    real_list seeds = get_fixed("prbs7_seed", 8);
    real_list long_seeds = get_fixed("prbs31_seed", 8);
    wander_ui  = get("wander_ui");
    wander_hz  = 1e3 * get("wander_khz");
    wander_rad = get("wander_phase_deg") * 3.141592653589793 / 180.0;
    jitter_ps  = get("data_jitter_ps");
    path_ps    = get("data_path_ps");
    if (wander_ui < 0 || wander_ui > 0.5 || wander_hz < 0 || jitter_ps < 0) stop("wander or jitter out of range");
    if (path_ps < -UI || path_ps > UI) stop("data_path_ps out of range");
    for (int b = 0; b < 8; b++) begin
      skew_ui[b] = skews[b];
      prbs7[b] = 7'($rtoi(seeds[b]));
      if (skews[b] < -0.5 || skews[b] > 0.5) stop("skew_ui out of range");
      if (seeds[b] != $rtoi(seeds[b]) || prbs7[b] == 0 || seeds[b] > 127) stop("prbs7_seed must be 1 to 127");
      if (long_seeds[b] != $rtoi(long_seeds[b]) || long_seeds[b] < 1 || long_seeds[b] > 2147483647.0)
        stop("prbs31_seed must be 1 to 2147483647");
      prbs31[b] = 31'($rtoi(long_seeds[b]));
    end
    state = seed_for(5, 0);
    pattern_state = seed_for(5, 1);
    no_pattern = 0;
    foreach (sent_index[i]) sent_index[i] = -1;
    capture_errors = 0;
  end

  // READ SOURCES
  // Word c of the controller (ck125 cycle c) occupies bits 8c to 8c + 7 of every lane.
  function automatic void queue_read(longint word_cycle, logic [63:0] data);
    for (int b = 0; b < 8; b++)
      for (int j = 0; j < 8; j++) begin
        longint m = 8 * word_cycle + j;
        if (!read_bits.exists(m)) read_bits[m] = '1;
        read_bits[m][b] = data[b * 8 + j];
      end
  endfunction

  function automatic logic [7:0] next_bits(longint m);
    logic [7:0] lanes = '1;
    if ($isunknown(mem_train)) fail("memory_side", "mem_train unknown");
    for (int b = 0; b < 8; b++)
      case (mem_train)
        2'd1: begin
          lanes[b] = no_pattern ? uniform(pattern_state) < 0.5 : prbs7[b][6];
          prbs7[b] = {prbs7[b][5:0], prbs7[b][6] ^ prbs7[b][5]};
        end
        2'd2: lanes[b] = ALIGNMENT_WORD[(m % 8 + 8) % 8];
        2'd3: begin
          lanes[b] = no_pattern ? uniform(pattern_state) < 0.5 : prbs31[b][30] ^ prbs31[b][27];
          prbs31[b] = {prbs31[b][29:0], prbs31[b][30] ^ prbs31[b][27]};
        end
        default: if (read_bits.exists(m)) lanes[b] = read_bits[m][b];
      endcase
    if (read_bits.exists(m)) read_bits.delete(m);
    sent[m % 256] = lanes;
    sent_index[m % 256] = m;
    return lanes;
  endfunction

  // Time at which bit m of a lane crosses 50 % at the slice pad.
  function automatic real edge_ps(int lane, longint m);
    real t = real'(m) * UI;
    return t + offset_ps(lane, t) + jitter_ps * gauss(state);
  endfunction

  // Bit m of a lane as sent, for the eye figures; known is 0 once it has left the history.
  function automatic bit sent_bit(int lane, longint m, output bit known);
    known = m >= 0 && sent_index[m % 256] == m;
    return known ? sent[m % 256][lane] : 1'b0;
  endfunction

  // Path difference, skew and wander of a lane at time t, without the jitter.
  function automatic real offset_ps(int lane, real t);
    return path_ps + skew_ui[lane] * UI + wander_ui * UI * $sin(6.283185307179586 * wander_hz * t * 1e-12 + wander_rad);
  endfunction

  // WRITE CAPTURE
  function automatic void capture(logic [7:0] lanes);
    captured.push_back(lanes);
  endfunction

endmodule
