// Reset tree stage whose leaves assert with rst_n and release one clock edge after their parent.
module fradq_reset_stage #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             parent_n,
  output logic [WIDTH-1:0] stage_n
);

  for (genvar i = 0; i < WIDTH; i++) begin : g_leaf
    logic leaf_n;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) leaf_n <= 1'b0;
      else        leaf_n <= parent_n;

    assign stage_n[i] = leaf_n;
  end

endmodule
