// ZQ pad: replica pull-down legs at one sixth of the driver's width against 240 ohm, and the comparator.
`timescale 1ps/1fs
module zq (
  input  logic       rck,
  input  logic       zq_en,
  input  logic [5:0] zq_code,
  output logic       zq_cmp            // 1 = pad above VDD/2
);
  import fradq_params::*;

  localparam int NORMAL = 0, OPEN_HIGH = 1, OPEN_LOW = 2, SHORT_VSS = 3, SHORT_VDD = 4;

  real      vdd, resistor_ohm, pad_pf, offset_v;
  real_list pull_down_ohm;
  int       mode;
  real      pad_v;

  initial begin
    vdd           = get("vdd_v");
    resistor_ohm  = get("zq_resistor_ohm");
    pad_pf        = get("zq_pad_pf");
    offset_v      = 1e-3 * get("zq_offset_mv");
    mode          = get_int("zq_pad");
    pull_down_ohm = get_fixed("drv_pd_ohm", 64);
    if (mode < NORMAL || mode > SHORT_VDD) stop("zq_pad must be 0 to 4");
    if (resistor_ohm <= 0 || pad_pf <= 0) stop("ZQ resistor or pad out of range");
    pad_v = (mode == OPEN_LOW || mode == SHORT_VSS) ? 0.0 : vdd;
    zq_cmp = pad_v > 0.5 * vdd + offset_v;
  end

  // PAD
  // Code 0 turns every replica leg off. An open pad keeps its charge until a leg drains it.
  always @(posedge rck) begin
    automatic real replica_ohm = (zq_en === 1'b1 && zq_code != 0) ? 6.0 * pull_down_ohm[zq_code] : 1e12;
    case (mode)
      NORMAL: begin
        automatic real target = vdd * replica_ohm / (replica_ohm + resistor_ohm);
        automatic real tau_ps = 1e-3 * pad_pf * (replica_ohm * resistor_ohm / (replica_ohm + resistor_ohm));
        pad_v = target + (pad_v - target) * $exp(-UI / tau_ps);
      end
      OPEN_HIGH, OPEN_LOW: pad_v = pad_v * $exp(-UI / (1e-3 * pad_pf * replica_ohm));
      SHORT_VSS: pad_v = 0.0;
      default: pad_v = vdd;
    endcase
    zq_cmp <= pad_v > 0.5 * vdd + offset_v;
    if ($isunknown({zq_en, zq_code})) fail("zq", "zq_en or zq_code unknown");
  end

endmodule
