sampler aperture against the crossing of its clock

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* VREF AT MID-SWING
vref_src vref_in 0 {0.686 * vdd}
xfilter vref_in ref vdd vss vreffilt

* DATA
* A square wave at half the bit rate whose period falls short of two clock cycles by twice
* dstep, so each step lands dstep earlier against its clock edge than the one before.
.param dstep=10p dstart=1n edge=120p
vdata data_src 0 pulse({0.4 * vdd} {0.972 * vdd} {dstart} {edge} {edge} {1n - dstep - edge} {2n - 2 * dstep})
rdata data_src dq 40
cw_dq dq vss 10f $ wire estimate

* CLOCK
* The last NAND and NOR of the tap mux tree and its three output stages, as in mux15, with the
* idle half of the tree tied at its quiet level.
vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
rck ck_src ck_in 1k
xc1 ck_in vdd c1 vdd vss nand2
cw_c1 c1 vss 5f $ wire estimate
xd0 vss c1 any_b vdd vss nor2
cw_any any_b vss 3f $ wire estimate
xout1 any_b out1 vdd vss inv1
xout2 out1 out2_b vdd vss inv4
xout3a out2_b sck vdd vss inv4
xout3b out2_b sck vdd vss inv4
xout3c out2_b sck vdd vss inv4
cw_sck sck vss 5f $ wire estimate

* SAMPLER
xslicer_d dq ref sck q qb vdd vss sampler

* DATA DESERIALISER
* Its counter is held in reset. The shift register runs, and its first flop takes q.
vck250 ck250 0 0
vrst rst 0 {vdd}
xdeser_d q sck ck250 rst word0 word1 word2 word3 vdd vss deser4

* EDGE DESERIALISER CLOCK PIN
* The gates that sck reaches inside deser4e: two inv1 and the four shift flops.
xedge_inv0 sck edge_sck_b0 vdd vss inv1
xedge_inv1 sck edge_sck_b1 vdd vss inv1
xedge_shift0 vss sck edge_shift0 vdd vss dffq
xedge_shift1 edge_shift0 sck edge_shift1 vdd vss dffq
xedge_shift2 edge_shift1 sck edge_shift2 vdd vss dffq
xedge_shift3 edge_shift2 sck edge_shift3 vdd vss dffq

.include ../../netlist/deser4.spice

* The default trtol lets the delays of small nodes run long, which would move the aperture.
.option trtol=1

.control
set num_threads=1
setplot const
let vddv = 0
let half = 0
let vrefv = 0
let first_edge = 0
let cq = 0
let pass = 0
let faults = 0
let flop_errors = 0
let sweep_step = 0
let centre = 0
let span = 0
let cycles = 0
let simulated = 4e-9
let lead = 4
let delay = vector(200)
let took = vector(200)
let rising = vector(200)
let slow = vector(200)
let result = vector(8)
op
let const.vddv = v(vdd)
let const.half = v(vdd) / 2
let const.vrefv = v(ref)

* FIRST CLOCK EDGES
save sck dq q
tran 2p 4n 0 10p
let half = const.half
meas tran edge_three when v(sck)=$&half rise=3
let const.first_edge = edge_three

* SWEEPS
* The coarse pass runs data steps from 520 ps after the clock to 330 ps before it, 10 ps apart.
* The fine pass covers the coarse window of uncertainty and 30 ps either side, 2 ps apart.
* Each step is searched from 400 ps before its clock edge, so the step before it, about 470 ps
* before the edge, stays outside the search.
let const.sweep_step = 10e-12
let const.centre = 95e-12
let const.span = 425e-12
while const.pass < 2
  let step = const.sweep_step
  let cycles = floor(2 * const.span / step) + 1
  let const.cycles = cycles
  let start = const.centre + const.span
  let half_period = 1e-9 - step
  let launch = const.first_edge + (const.lead - 3) * 1e-9 + start - 60e-12 - const.lead * half_period
  while launch lt 0
    let launch = launch + 2 * half_period
  end
  alterparam dstep = $&step
  alterparam dstart = $&launch
  reset
  save sck dq q xslicer_d.om xslicer_d.op xdeser_d.shift0
  let stop = const.first_edge + (const.lead + cycles - 1) * 1e-9
  let const.simulated = const.simulated + stop
  tran 2p $&stop 0 10p

  let half = const.half
  let vrefv = const.vrefv
  let step = const.sweep_step
  let cycles = const.cycles
  let low20 = 0.2 * const.vddv
  let high80 = 0.8 * const.vddv

  * CLOCK EDGE AND LARGE-INPUT CLOCK TO Q
  * The first swept steps come 520 ps or more after the clock, with the input settled 480 ps
  * before it, so q takes the earlier bit and toggles every cycle.
  if const.pass eq 0
    let ck_lead = const.first_edge + (const.lead - 3) * 1e-9
    let window = ck_lead - 300e-12
    meas tran sck_rise trig v(sck) val=$&low20 rise=1 from=$&window targ v(sck) val=$&high80 rise=1 from=$&window
    let window = ck_lead + 300e-12
    meas tran sck_fall trig v(sck) val=$&high80 fall=1 from=$&window targ v(sck) val=$&low20 fall=1 from=$&window
    let window = ck_lead - 300e-12
    meas tran ck_a when v(sck)=$&half rise=1 from=$&window
    let window = ck_a + 1e-9
    meas tran q_a when v(q)=$&half cross=1 from=$&ck_a to=$&window
    let window = ck_a + 700e-12
    meas tran ck_b when v(sck)=$&half rise=1 from=$&window
    let window = ck_b + 1e-9
    meas tran q_b when v(q)=$&half cross=1 from=$&ck_b to=$&window
    let const.cq = q_a - ck_a
    if q_b - ck_b gt const.cq
      let const.cq = q_b - ck_b
    end
    let const.result[4] = sck_rise
    let const.result[5] = sck_fall
  end
  let cq = const.cq

  * CYCLE BY CYCLE
  let k = 0
  while k lt cycles
    let expect = const.first_edge + (const.lead + k - 3) * 1e-9
    let window = expect - 300e-12
    meas tran ck when v(sck)=$&half rise=1 from=$&window
    if abs(ck - expect) gt 150e-12
      let const.faults = const.faults + 1
    end
    let window = ck - 400e-12
    meas tran level_before find v(dq) at=$&window
    meas tran crossing when v(dq)=$&vrefv cross=1 from=$&window
    if (crossing - ck gt 560e-12) or (crossing - ck lt -380e-12)
      let const.faults = const.faults + 1
    end
    let window = ck + 950e-12
    meas tran decision find v(q) at=$&window
    let window = ck + cq
    meas tran om_late find v(xslicer_d.om) at=$&window
    meas tran op_late find v(xslicer_d.op) at=$&window
    let window = ck + 1500e-12
    meas tran shifted find v(xdeser_d.shift0) at=$&window
    let up = level_before lt vrefv
    let high = decision gt half
    let const.delay[k] = crossing - ck
    let const.rising[k] = up
    let const.took[k] = (high eq up)
    let const.slow[k] = abs(om_late - op_late) lt half
    if (shifted gt half) ne high
      let const.flop_errors = const.flop_errors + 1
    end
    let k = k + 1
  end

  * FLIPS AND WINDOW
  let n = cycles - 1
  let d = const.delay[0,n]
  let t = const.took[0,n]
  let r = const.rising[0,n]
  let s = const.slow[0,n]
  let f = 1 - r
  let caught_rise = vecmax(t * r * d - (1 - t * r) * 1)
  let missed_rise = vecmin((1 - t) * r * d + (1 - (1 - t) * r) * 1)
  let caught_fall = vecmax(t * f * d - (1 - t * f) * 1)
  let missed_fall = vecmin((1 - t) * f * d + (1 - (1 - t) * f) * 1)
  if (caught_rise lt -0.5) or (missed_rise gt 0.5) or (caught_fall lt -0.5) or (missed_fall gt 0.5)
    let const.faults = const.faults + 1
  end
  let flip_rise = (caught_rise + missed_rise) / 2
  let flip_fall = (caught_fall + missed_fall) / 2
  let late = vecmax(((t + s) gt 0) * d - ((t + s) eq 0) * 1)
  let early = vecmin((((1 - t) + s) gt 0) * d + (((1 - t) + s) eq 0) * 1)
  let const.result[0] = (flip_rise + flip_fall) / 2
  let const.result[1] = late - early + step
  let const.result[2] = flip_rise
  let const.result[3] = flip_fall
  let const.result[6] = mean(s) * length(s)
  let const.centre = (late + early) / 2
  let const.span = (late - early) / 2 + 30e-12
  if const.span lt 30e-12
    let const.span = 30e-12
  end
  let const.sweep_step = 2e-12
  let const.pass = const.pass + 1
end

* FIGURES
setplot const
let aperture_ps = result[0] * 1e12
let aperture_width_ps = result[1] * 1e12
let aperture_rise_ps = result[2] * 1e12
let aperture_fall_ps = result[3] * 1e12
let clk_to_q_ps = cq * 1e12
let sck_rise_ps = result[4] * 1e12
let sck_fall_ps = result[5] * 1e12
let slow_decisions = result[6]
let first_flop_errors = flop_errors
let sweep_faults = faults
let simulated_ns = simulated * 1e9
print sweep_faults first_flop_errors simulated_ns
if faults eq 0
  print aperture_ps aperture_width_ps aperture_rise_ps aperture_fall_ps clk_to_q_ps
  print sck_rise_ps sck_fall_ps slow_decisions
end
.endc

.end
