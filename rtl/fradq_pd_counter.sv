// Ripple counter of the rising edges of the DLL detector, clocked by the detector itself.
module fradq_pd_counter #(
  parameter int WIDTH = 4
) (
  input  logic pd,
  input  logic rst_n,
  output logic msb
);

  logic [WIDTH-1:0] count;

  // FIRST STAGE
  always_ff @(posedge pd or negedge rst_n)
    if (!rst_n) count[0] <= 1'b0;
    else        count[0] <= !count[0];

  // RIPPLE STAGES
  for (genvar i = 1; i < WIDTH; i++) begin : g_stage
    always_ff @(negedge count[i-1] or negedge rst_n)
      if (!rst_n) count[i] <= 1'b0;
      else        count[i] <= !count[i];
  end

  assign msb = count[WIDTH-1];

endmodule
