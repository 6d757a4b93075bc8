// DQ pad levels: read swing against the termination, write swing of the driver at its code.
`timescale 1ps/1fs
module pad (
  input logic       odt_en,
  input logic [5:0] drv_pd_code
);
  import fradq_params::*;

  real      vdd, memory_ohm, termination_ohm, memory_termination_ohm, line_ohm;
  real_list pull_down_ohm;

  initial begin
    vdd                    = get("vdd_v");
    memory_ohm             = get("memory_driver_ohm");
    termination_ohm        = get("termination_ohm");
    memory_termination_ohm = get("memory_termination_ohm");
    line_ohm               = get("channel_dc_ohm");
    pull_down_ohm          = get_fixed("drv_pd_ohm", 64);
    if (vdd < 1.5 || vdd > 2.0) stop("vdd_v out of range");
    if (memory_ohm <= 0 || termination_ohm <= 0 || memory_termination_ohm <= 0) stop("pad resistance out of range");
    if (line_ohm < 0 || line_ohm > 20) stop("channel_dc_ohm out of range");
    foreach (pull_down_ohm[i]) if (pull_down_ohm[i] <= 0) stop("drv_pd_ohm must be positive");
  end

  // The memory pulls down through the line against the slice's termination, or against nothing with ODT off.
  function automatic real read_swing_v();
    return odt_en ? vdd * termination_ohm / (memory_ohm + line_ohm + termination_ohm) : vdd;
  endfunction

  function automatic real impedance(logic [5:0] code);
    return pull_down_ohm[code];
  endfunction

  function automatic real write_swing_v();
    return vdd * memory_termination_ohm / (impedance(drv_pd_code) + line_ohm + memory_termination_ohm);
  endfunction

  // CHECKS
  always @(odt_en, drv_pd_code) begin
    if ($isunknown({odt_en, drv_pd_code})) fail("pad", "odt_en or drv_pd_code unknown");
    else if (write_swing_v() <= 0 || write_swing_v() > vdd || read_swing_v() > vdd)
      fail("pad", "swing outside the supply");
  end

endmodule
