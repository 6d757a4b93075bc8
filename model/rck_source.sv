// Forwarded clock at the slice pad, with random jitter, and the logic clock dividers.
`timescale 1ps/1fs
module rck_source (
  input  logic    divider_rst,   // holds both dividers while high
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
  longint          divider_start;  // RCK edge of the first divided edges after a release, -1 while held
  int              divider_resets; // so that edges scheduled before a reset are dropped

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
    divider_start = -1;
    divider_resets = 0;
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
      if (divider_rst !== 1'b0) divider_start = -1;
      else begin
        if (divider_start < 0 && divider_resets > 0) begin
          divider_start = n;
          if (n % 8 != 0) begin
            fail("rck_source", $sformatf("dividers released onto RCK edge %0d, not a multiple of 8", n));
            $fatal(1, "dividers released off the model's phase");
          end
        end
        if (n % 2 == 0) divide(n);
      end
      #(0.5 * UI);
      rck = 0;
    end
  end

  // DIVIDERS
  // Both dividers clear at once while divider_rst is high, and their first edges after a release
  // follow the first RCK edge at the pads. The circuit takes the first ck1g edge, which lags the
  // pads by the clock receiver, so a release within that lag of a pad edge starts one edge earlier
  // here than in the circuit. The rest of the model numbers the ck250 edges from RCK edge 0, so a
  // release must start the dividers on a multiple of 8. Dividers never reset run from edge 0.
  always @(divider_rst)
    if (divider_rst !== 1'b0) begin
      divider_resets++;
      ck250 = 0;
      ck125 = 0;
    end

  // The divided edges run on their own, because the delay from the pads exceeds half a period.
  task automatic divide(longint n);
    automatic int resets = divider_resets;
    fork
      begin
        #(divider_ps);
        if (resets == divider_resets) begin
          divided_cycle = n;
          case (n % 8)
            0: begin ck250 = 1; ck125 = 1; end
            2: ck250 = 0;
            4: begin ck250 = 1; ck125 = 0; end
            6: ck250 = 0;
            default: ;
          endcase
        end
      end
    join_none
  endtask

  // CHECKS
  always @(posedge rck)
    if (edge_ps <= 0) fail("rck_source", "edge time not set");

endmodule
