// VREF ladder by code and one bit's first-order filters, data and edge sampler.
`timescale 1ps/1fs
module vref #(parameter int BIT = 0) (
  input  logic       rck,
  input  logic [5:0] vref_code,
  input  logic [5:0] vref_edge_code,
  output real        vref_v,
  output real        vref_edge_v
);
  import fradq_params::*;

  real_list codes, levels_mv;
  real      tau_ns, keep;

  function automatic real level_v(logic [5:0] code);
    return 1e-3 * interpolate(codes, levels_mv, real'(code));
  endfunction

  initial begin
    codes     = get_list("vref_codes");
    levels_mv = get_list("vref_mv");
    tau_ns    = get("vref_tau_ns");
    if (codes.size() != levels_mv.size() || codes.size() < 2) stop("vref_codes and vref_mv differ in length");
    check_increasing("vref_codes", codes);
    check_increasing("vref_mv", levels_mv);
    if (codes[0] > 0 || codes[codes.size() - 1] < 63) stop("vref_codes must cover 0 to 63");
    if (tau_ns <= 0) stop("vref_tau_ns must be positive");
    keep = $exp(-UI * 1e-3 / tau_ns);
    vref_v = level_v(vref_code === 'x ? 6'd32 : vref_code);
    vref_edge_v = level_v(vref_edge_code === 'x ? 6'd32 : vref_edge_code);
  end

  always @(posedge rck) begin
    if ($isunknown(vref_code)) fail($sformatf("vref %0d", BIT), "code unknown");
    else vref_v <= level_v(vref_code) + (vref_v - level_v(vref_code)) * keep;
    if ($isunknown(vref_edge_code)) fail($sformatf("edge vref %0d", BIT), "code unknown");
    else vref_edge_v <= level_v(vref_edge_code) + (vref_edge_v - level_v(vref_edge_code)) * keep;
  end

endmodule
