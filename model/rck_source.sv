// Forwarded clock at the slice pad, with random jitter, and the logic clock dividers.
`timescale 1ps/1fs
module rck_source (
  output logic    rck,
  output logic    ck250,
  output logic    ck125,
  output longint  cycle,         // index of the last RCK rising edge
  output real     edge_ps,       // time of that edge
  output longint  divided_cycle  // RCK edge that the last ck250 or ck125 edge follows
);
  import fradq_params::*;

  real             jitter_ps, divider_ps;
  longint unsigned state;

  initial begin
    jitter_ps  = get("rck_jitter_ps");
    divider_ps = get("divider_delay_ps");
    state      = seed_for(1, 0);
    if (jitter_ps < 0 || jitter_ps > 0.1 * UI) stop("rck_jitter_ps out of range");
    if (divider_ps < 0 || divider_ps > 3 * UI) stop("divider_delay_ps out of range");
    rck = 0;
    ck250 = 0;
    ck125 = 0;
    cycle = 0;
    edge_ps = 0;
    divided_cycle = 0;
  end

  // EDGES
  // Edge n lands at n UI plus its own jitter, clipped at 0.2 UI so that edges keep their order.
  initial begin
    real    next_ps, jitter;
    longint n;
    #(0.5 * UI);
    forever begin
      n = cycle + 1;
      jitter = jitter_ps * gauss(state);
      if (jitter > 0.2 * UI) jitter = 0.2 * UI;
      if (jitter < -0.2 * UI) jitter = -0.2 * UI;
      next_ps = real'(n) * UI + jitter;
      #(next_ps - $realtime);
      cycle = n;
      edge_ps = $realtime;
      rck = 1;
      if (n % 2 == 0) divide(n);
      #(0.5 * UI);
      rck = 0;
    end
  end

  // DIVIDERS
  // The divided edges run on their own, because the delay from the pads exceeds half a period.
  task automatic divide(longint n);
    fork
      begin
        #(divider_ps);
        divided_cycle = n;
        case (n % 8)
          0: begin ck250 = 1; ck125 = 1; end
          2: ck250 = 0;
          4: begin ck250 = 1; ck125 = 0; end
          6: ck250 = 0;
          default: ;
        endcase
      end
    join_none
  endtask

  // CHECKS
  always @(posedge rck)
    if (edge_ps <= 0) fail("rck_source", "edge time not set");

endmodule
