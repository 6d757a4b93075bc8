// StrongARM sampler: offset, input noise, aperture after the clock edge and clock to q.
`timescale 1ps/1fs
module sampler #(parameter int BIT = 0, parameter bit EDGE = 0) ();
  import fradq_params::*;

  real             offset_v, noise_v, aperture_ps, c2q_ps;
  longint unsigned state;

  initial begin
    real_list offsets = get_fixed(EDGE ? "edge_offset_mv" : "data_offset_mv", 8);
    offset_v    = 1e-3 * offsets[BIT];
    noise_v     = 1e-3 * get("sampler_noise_mv");
    aperture_ps = get("sampler_aperture_ps");
    c2q_ps      = get("sampler_c2q_ps");
    if (noise_v < 0 || aperture_ps < 0 || c2q_ps <= 0 || c2q_ps >= UI) stop("sampler parameter out of range");
    state = seed_for(EDGE ? 4 : 3, BIT);
  end

  function automatic real instant_ps(real clock_ps);
    return clock_ps + aperture_ps;
  endfunction

  function automatic bit decide(real input_v, real reference_v);
    return input_v - reference_v - offset_v + noise_v * gauss(state) > 0;
  endfunction

endmodule
