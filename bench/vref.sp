VREF ladder and both decoders: code steps, source impedance and levels
.include ../netlist/vref.spice

* SUPPLIES
vdd vdd 0 {vdd}
vrx vddrx 0 {vdd}
vladder vddl 0 {vdd}
vss vss 0 0

* CODES
* The data code steps 31, 32, 0, 63, 0, 1 and 0 while the edge code holds 31, then the edge code
* takes the same steps while the data code holds 0. Each code is held long enough to settle. The
* logic's flops drive the pins through 1 kohm with 100 ps edges.
vc5 cs5 0 dc 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0 122n 0 122.1n {vdd} 202n {vdd} 202.1n 0)
vc4 cs4 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0 122n 0 122.1n {vdd} 202n {vdd} 202.1n 0)
vc3 cs3 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0 122n 0 122.1n {vdd} 202n {vdd} 202.1n 0)
vc2 cs2 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0 122n 0 122.1n {vdd} 202n {vdd} 202.1n 0)
vc1 cs1 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0 122n 0 122.1n {vdd} 202n {vdd} 202.1n 0)
vc0 cs0 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.1n 0 122n 0 122.1n {vdd} 202n {vdd} 202.1n 0 282n 0 282.1n {vdd} 322n {vdd} 322.1n 0)
rc5 cs5 c5 1k
rc4 cs4 c4 1k
rc3 cs3 c3 1k
rc2 cs2 c2 1k
rc1 cs1 c1 1k
rc0 cs0 c0 1k
ve5 es5 0 dc 0 pwl(0 0 364n 0 364.1n {vdd} 404n {vdd} 404.1n 0 484n 0 484.1n {vdd} 564n {vdd} 564.1n 0)
ve4 es4 0 dc {vdd} pwl(0 {vdd} 364n {vdd} 364.1n 0 484n 0 484.1n {vdd} 564n {vdd} 564.1n 0)
ve3 es3 0 dc {vdd} pwl(0 {vdd} 364n {vdd} 364.1n 0 484n 0 484.1n {vdd} 564n {vdd} 564.1n 0)
ve2 es2 0 dc {vdd} pwl(0 {vdd} 364n {vdd} 364.1n 0 484n 0 484.1n {vdd} 564n {vdd} 564.1n 0)
ve1 es1 0 dc {vdd} pwl(0 {vdd} 364n {vdd} 364.1n 0 484n 0 484.1n {vdd} 564n {vdd} 564.1n 0)
ve0 es0 0 dc {vdd} pwl(0 {vdd} 364n {vdd} 364.1n 0 484n 0 484.1n {vdd} 564n {vdd} 564.1n 0 644n 0 644.1n {vdd} 684n {vdd} 684.1n 0)
re5 es5 e5 1k
re4 es4 e4 1k
re3 es3 e3 1k
re2 es2 e2 1k
re1 es1 e1 1k
re0 es0 e0 1k

* VREF AS IN THE LANE
xvref c5 c4 c3 c2 c1 c0 e5 e4 e3 e2 e1 e0 vref vref_e vddl vss fradq_vref_pair
cwvref vref vss 10f $ wire estimate
cwvref_e vref_e vss 10f $ wire estimate
xfilter vref vref_b vddrx vss vreffilt
xfilter_e vref_e vref_e_b vddrx vss vreffilt
iprobe 0 vref dc 0 ac 0
iprobe_e 0 vref_e dc 0 ac 0

* SLICERS
* The data sampler loads vref_b and the edge sampler vref_e_b, their clocks held low, so no
* kickback reaches the steps.
vpad pad 0 {0.7*vdd}
vck ck 0 0
rck ck clk 200
xdata pad vref_b clk q qb vddrx vss sampler
xedge pad vref_e_b clk qe qeb vddrx vss sampler

.control
set num_threads=1
setplot const
let vddv = 0
let code = 0
let level = vector(64)
let level_e = vector(64)
let probe = vector(6)
let probe[0] = 0
let probe[1] = 1
let probe[2] = 31
let probe[3] = 32
let probe[4] = 62
let probe[5] = 63
let impedance = vector(6)
let impedance_e = vector(6)
let index = 0
let supply = 0
op
let const.vddv = v(vdd)

* LEVELS
while const.code < 64
  let code = const.code
  let d5 = floor(code / 32) * const.vddv
  let d4 = (floor(code / 16) - 2 * floor(code / 32)) * const.vddv
  let d3 = (floor(code / 8) - 2 * floor(code / 16)) * const.vddv
  let d2 = (floor(code / 4) - 2 * floor(code / 8)) * const.vddv
  let d1 = (floor(code / 2) - 2 * floor(code / 4)) * const.vddv
  let d0 = (code - 2 * floor(code / 2)) * const.vddv
  alter vc5 dc = $&d5
  alter vc4 dc = $&d4
  alter vc3 dc = $&d3
  alter vc2 dc = $&d2
  alter vc1 dc = $&d1
  alter vc0 dc = $&d0
  alter ve5 dc = $&d5
  alter ve4 dc = $&d4
  alter ve3 dc = $&d3
  alter ve2 dc = $&d2
  alter ve1 dc = $&d1
  alter ve0 dc = $&d0
  op
  let const.level[const.code] = v(vref_b)
  let const.level_e[const.code] = v(vref_e_b)
  if const.code eq 32
    let const.supply = const.vddv * abs(i(vladder))
  end
  let const.code = const.code + 1
end
let level = const.level
let steps = level[1,63] - level[0,62]
let vref_code0_mv = level[0] * 1000
let vref_code32_mv = level[32] * 1000
let vref_code63_mv = level[63] * 1000
let lsb_mv = (level[63] - level[0]) / 63 * 1000
let lsb_min_mv = vecmin(steps) * 1000
let lsb_max_mv = vecmax(steps) * 1000
let ladder_uw = const.supply * 1e6
print vref_code0_mv vref_code32_mv vref_code63_mv lsb_mv lsb_min_mv lsb_max_mv ladder_uw
let level_e = const.level_e
let edge_level_mv = vecmax(abs(level_e - level)) * 1000
print edge_level_mv

* SOURCE IMPEDANCE
* Both codes alike, each output probed in its own run.
while const.index < 6
  let code = const.probe[const.index]
  let d5 = floor(code / 32) * const.vddv
  let d4 = (floor(code / 16) - 2 * floor(code / 32)) * const.vddv
  let d3 = (floor(code / 8) - 2 * floor(code / 16)) * const.vddv
  let d2 = (floor(code / 4) - 2 * floor(code / 8)) * const.vddv
  let d1 = (floor(code / 2) - 2 * floor(code / 4)) * const.vddv
  let d0 = (code - 2 * floor(code / 2)) * const.vddv
  alter vc5 dc = $&d5
  alter vc4 dc = $&d4
  alter vc3 dc = $&d3
  alter vc2 dc = $&d2
  alter vc1 dc = $&d1
  alter vc0 dc = $&d0
  alter ve5 dc = $&d5
  alter ve4 dc = $&d4
  alter ve3 dc = $&d3
  alter ve2 dc = $&d2
  alter ve1 dc = $&d1
  alter ve0 dc = $&d0
  alter iprobe acmag = 1
  ac lin 1 1k 1k
  let const.impedance[const.index] = mag(v(vref))
  alter iprobe acmag = 0
  alter iprobe_e acmag = 1
  ac lin 1 1k 1k
  let const.impedance_e[const.index] = mag(v(vref_e))
  alter iprobe_e acmag = 0
  let const.index = const.index + 1
end
let impedance_kohm = const.impedance / 1000
let impedance_edge_kohm = const.impedance_e / 1000
print const.probe impedance_kohm impedance_edge_kohm
let source_kohm = vecmax(const.impedance) / 1000
let source_edge_kohm = vecmax(const.impedance_e) / 1000
print source_kohm source_edge_kohm

* STEPS
* The transient starts from code 31 on both decoders. Settling is the last time after each step at
* which the filtered VREF is more than 1 mV from the level of the new code.
alter vc5 dc = 0
alter vc4 dc = $&const.vddv
alter vc3 dc = $&const.vddv
alter vc2 dc = $&const.vddv
alter vc1 dc = $&const.vddv
alter vc0 dc = $&const.vddv
alter ve5 dc = 0
alter ve4 dc = $&const.vddv
alter ve3 dc = $&const.vddv
alter ve2 dc = $&const.vddv
alter ve1 dc = $&const.vddv
alter ve0 dc = $&const.vddv
save vref_b vref_e_b
tran 20p 724n
let level = const.level
let level_e = const.level_e
let late = abs(v(vref_b) - level[32]) gt 1m
let settle_mid_ns = vecmax(late * (time ge 2n) * (time lt 42n) * (time - 2n)) * 1e9
let late = abs(v(vref_b) - level[63]) gt 1m
let settle_up_ns = vecmax(late * (time ge 122n) * (time lt 202n) * (time - 122n)) * 1e9
let late = abs(v(vref_b) - level[0]) gt 1m
let settle_down_ns = vecmax(late * (time ge 202n) * (time lt 282n) * (time - 202n)) * 1e9
let late = abs(v(vref_b) - level[1]) gt 1m
let settle_bottom_up_ns = vecmax(late * (time ge 282n) * (time lt 322n) * (time - 282n)) * 1e9
let late = abs(v(vref_b) - level[0]) gt 1m
let settle_bottom_down_ns = vecmax(late * (time ge 322n) * (time lt 362n) * (time - 322n)) * 1e9
print settle_mid_ns settle_bottom_up_ns settle_bottom_down_ns settle_up_ns settle_down_ns
let lsb_steps = vector(3)
let lsb_steps[0] = settle_mid_ns
let lsb_steps[1] = settle_bottom_up_ns
let lsb_steps[2] = settle_bottom_down_ns
let full_steps = vector(2)
let full_steps[0] = settle_up_ns
let full_steps[1] = settle_down_ns
let settle_lsb_ns = vecmax(lsb_steps)
let settle_full_ns = vecmax(full_steps)
print settle_lsb_ns settle_full_ns

* EDGE CODE STEPS
let late = abs(v(vref_e_b) - level_e[32]) gt 1m
let settle_edge_mid_ns = vecmax(late * (time ge 364n) * (time lt 404n) * (time - 364n)) * 1e9
let late = abs(v(vref_e_b) - level_e[63]) gt 1m
let settle_edge_up_ns = vecmax(late * (time ge 484n) * (time lt 564n) * (time - 484n)) * 1e9
let late = abs(v(vref_e_b) - level_e[0]) gt 1m
let settle_edge_down_ns = vecmax(late * (time ge 564n) * (time lt 644n) * (time - 564n)) * 1e9
let late = abs(v(vref_e_b) - level_e[1]) gt 1m
let settle_edge_bottom_up_ns = vecmax(late * (time ge 644n) * (time lt 684n) * (time - 644n)) * 1e9
let late = abs(v(vref_e_b) - level_e[0]) gt 1m
let settle_edge_bottom_down_ns = vecmax(late * (time ge 684n) * (time lt 724n) * (time - 684n)) * 1e9
print settle_edge_mid_ns settle_edge_bottom_up_ns settle_edge_bottom_down_ns settle_edge_up_ns settle_edge_down_ns
let lsb_steps[0] = settle_edge_mid_ns
let lsb_steps[1] = settle_edge_bottom_up_ns
let lsb_steps[2] = settle_edge_bottom_down_ns
let full_steps[0] = settle_edge_up_ns
let full_steps[1] = settle_edge_down_ns
let settle_edge_lsb_ns = vecmax(lsb_steps)
let settle_edge_full_ns = vecmax(full_steps)
print settle_edge_lsb_ns settle_edge_full_ns

* CROSSTALK OF THE SHARED LADDER
* The largest move of each VREF while the other code steps: over every step, over the 32-code step
* from 32 to 0, and over the one-code steps; and the edge VREF's return to within 1 mV after the
* data code's 32-code step and after its full-range steps.
let held = (time ge 0) * (time lt 362n)
let moved = abs(v(vref_e_b) - level_e[31]) * 1000
let edge_disturb_mv = vecmax(moved * held)
let edge_disturb_half_mv = vecmax(moved * (time ge 42n) * (time lt 122n))
let edge_disturb_lsb_mv = vecmax(moved * ((time lt 42n) + (time ge 282n) * held))
let held = (time ge 362n)
let moved = abs(v(vref_b) - level[0]) * 1000
let data_disturb_mv = vecmax(moved * held)
let data_disturb_half_mv = vecmax(moved * (time ge 404n) * (time lt 484n))
let data_disturb_lsb_mv = vecmax(moved * ((time ge 362n) * (time lt 404n) + (time ge 644n)))
print edge_disturb_mv edge_disturb_half_mv edge_disturb_lsb_mv data_disturb_mv data_disturb_half_mv data_disturb_lsb_mv
let late = abs(v(vref_e_b) - level_e[31]) gt 1m
let edge_recover_half_ns = vecmax(late * (time ge 42n) * (time lt 122n) * (time - 42n)) * 1e9
let full_steps[0] = vecmax(late * (time ge 122n) * (time lt 202n) * (time - 122n)) * 1e9
let full_steps[1] = vecmax(late * (time ge 202n) * (time lt 282n) * (time - 202n)) * 1e9
let edge_recover_full_ns = vecmax(full_steps)
print edge_recover_half_ns edge_recover_full_ns
rusage all
.endc

.end
