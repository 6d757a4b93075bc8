// One slaved 15-tap line: fixed insertion, then cells at the master's delay with their own mismatch.
`timescale 1ps/1fs
module delay_line #(parameter int BIT = 0) (
  input  logic rck,
  input  real  cell_ps,
  output real  tap_ps [15]
);
  import fradq_params::*;

  real             insertion_ps, mismatch_pct;
  real             scale [1:14];
  longint unsigned state;

  initial begin
    insertion_ps = get("clock_insertion_ps");
    mismatch_pct = get("cell_mismatch_pct");
    if (insertion_ps < 0 || mismatch_pct < 0 || mismatch_pct > 20) stop("line parameter out of range");
    state = seed_for(2, BIT);
    for (int i = 1; i <= 14; i++) scale[i] = 1.0 + 0.01 * mismatch_pct * gauss(state);
    for (int k = 0; k < 15; k++) tap_ps[k] = insertion_ps + k * 125.0;
  end

  always @(posedge rck) begin
    automatic real sum = insertion_ps;
    tap_ps[0] <= sum;
    for (int k = 1; k < 15; k++) begin
      sum += cell_ps * scale[k];
      tap_ps[k] <= sum;
    end
  end

  // CHECKS
  always @(posedge rck)
    for (int k = 1; k < 15; k++)
      if (tap_ps[k] <= tap_ps[k - 1]) fail($sformatf("delay_line %0d", BIT), "taps out of order");

endmodule
