Tap mux stepping and deserialiser word capture
.include ../netlist/mux15.spice
.include ../netlist/deser4.spice
.include muxdeser/stimulus.spice

* TAPS
* Stand-in for the slaved line: 1 GHz, 125 ps apart, behind a tap buffer's resistance.
.param tap_r=1.5k
Vtap0 tap_src0 0 PULSE(0 {vdd} 0p 40p 40p 460p 1n)
Vtap1 tap_src1 0 PULSE(0 {vdd} 125p 40p 40p 460p 1n)
Vtap2 tap_src2 0 PULSE(0 {vdd} 250p 40p 40p 460p 1n)
Vtap3 tap_src3 0 PULSE(0 {vdd} 375p 40p 40p 460p 1n)
Vtap4 tap_src4 0 PULSE(0 {vdd} 500p 40p 40p 460p 1n)
Vtap5 tap_src5 0 PULSE(0 {vdd} 625p 40p 40p 460p 1n)
Vtap6 tap_src6 0 PULSE(0 {vdd} 750p 40p 40p 460p 1n)
Vtap7 tap_src7 0 PULSE(0 {vdd} 875p 40p 40p 460p 1n)
Vtap8 tap_src8 0 PULSE(0 {vdd} 1000p 40p 40p 460p 1n)
Vtap9 tap_src9 0 PULSE(0 {vdd} 1125p 40p 40p 460p 1n)
Vtap10 tap_src10 0 PULSE(0 {vdd} 1250p 40p 40p 460p 1n)
Vtap11 tap_src11 0 PULSE(0 {vdd} 1375p 40p 40p 460p 1n)
Vtap12 tap_src12 0 PULSE(0 {vdd} 1500p 40p 40p 460p 1n)
Vtap13 tap_src13 0 PULSE(0 {vdd} 1625p 40p 40p 460p 1n)
Vtap14 tap_src14 0 PULSE(0 {vdd} 1750p 40p 40p 460p 1n)
Rtap0 tap_src0 t0 {tap_r}
Rtap1 tap_src1 t1 {tap_r}
Rtap2 tap_src2 t2 {tap_r}
Rtap3 tap_src3 t3 {tap_r}
Rtap4 tap_src4 t4 {tap_r}
Rtap5 tap_src5 t5 {tap_r}
Rtap6 tap_src6 t6 {tap_r}
Rtap7 tap_src7 t7 {tap_r}
Rtap8 tap_src8 t8 {tap_r}
Rtap9 tap_src9 t9 {tap_r}
Rtap10 tap_src10 t10 {tap_r}
Rtap11 tap_src11 t11 {tap_r}
Rtap12 tap_src12 t12 {tap_r}
Rtap13 tap_src13 t13 {tap_r}
Rtap14 tap_src14 t14 {tap_r}
Cw_t0 t0 0 20f  $ wire estimate
Cw_t1 t1 0 20f  $ wire estimate
Cw_t2 t2 0 20f  $ wire estimate
Cw_t3 t3 0 20f  $ wire estimate
Cw_t4 t4 0 20f  $ wire estimate
Cw_t5 t5 0 20f  $ wire estimate
Cw_t6 t6 0 20f  $ wire estimate
Cw_t7 t7 0 20f  $ wire estimate
Cw_t8 t8 0 20f  $ wire estimate
Cw_t9 t9 0 20f  $ wire estimate
Cw_t10 t10 0 20f $ wire estimate
Cw_t11 t11 0 20f $ wire estimate
Cw_t12 t12 0 20f $ wire estimate
Cw_t13 t13 0 20f $ wire estimate
Cw_t14 t14 0 20f $ wire estimate

* LOGIC STAND-INS
* The enables come from CK250 flops through their output resistance.
Vdd vdd 0 {vdd}
Ren0 enable_src0 e0 1k
Ren1 enable_src1 e1 1k
Ren2 enable_src2 e2 1k
Ren3 enable_src3 e3 1k
Ren4 enable_src4 e4 1k
Ren5 enable_src5 e5 1k
Ren6 enable_src6 e6 1k
Ren7 enable_src7 e7 1k
Ren8 enable_src8 e8 1k
Ren9 enable_src9 e9 1k
Ren10 enable_src10 e10 1k
Ren11 enable_src11 e11 1k
Ren12 enable_src12 e12 1k
Ren13 enable_src13 e13 1k
Ren14 enable_src14 e14 1k
Cw_e0 e0 0 10f  $ wire estimate
Cw_e1 e1 0 10f  $ wire estimate
Cw_e2 e2 0 10f  $ wire estimate
Cw_e3 e3 0 10f  $ wire estimate
Cw_e4 e4 0 10f  $ wire estimate
Cw_e5 e5 0 10f  $ wire estimate
Cw_e6 e6 0 10f  $ wire estimate
Cw_e7 e7 0 10f  $ wire estimate
Cw_e8 e8 0 10f  $ wire estimate
Cw_e9 e9 0 10f  $ wire estimate
Cw_e10 e10 0 10f $ wire estimate
Cw_e11 e11 0 10f $ wire estimate
Cw_e12 e12 0 10f $ wire estimate
Cw_e13 e13 0 10f $ wire estimate
Cw_e14 e14 0 10f $ wire estimate
Rrst rst_src rst 1k

* CK250
* Stand-in for the divider on tap 0, a quarter of the rate and a divider delay late.
Vck250 ck250_src 0 PULSE(0 {vdd} 250p 40p 40p 1960p 4n)
Rck250 ck250_src ck250 500
Cw_ck250 ck250 0 20f $ wire estimate

* DATA AND REFERENCE
Rline line_src line 1k
Vref ref_src 0 1.25
Rref ref_src ref 1k

* DEVICES UNDER TEST
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 sck vdd 0 mux15
Xsampler line ref sck data data_b vdd 0 sampler
Xdeser data sck ck250 rst q0 q1 q2 q3 vdd 0 deser4
Cw_sck sck 0 20f $ wire estimate
Cw_data data 0 5f $ wire estimate

* edge deserialiser clock pins
* The edge deserialiser is left out. Its eleven flop clock inputs and two inverters load sck
* about as much as seven inv4 inputs.
Xedge_clock0 sck edge_clock0 vdd 0 inv4
Xedge_clock1 sck edge_clock1 vdd 0 inv4
Xedge_clock2 sck edge_clock2 vdd 0 inv4
Xedge_clock3 sck edge_clock3 vdd 0 inv4
Xedge_clock4 sck edge_clock4 vdd 0 inv4
Xedge_clock5 sck edge_clock5 vdd 0 inv4
Xedge_clock6 sck edge_clock6 vdd 0 inv4

.save v(vdd) v(sck) v(ck250) v(q0) v(q1) v(q2) v(q3)
.save v(t0) v(t1) v(t2) v(t3) v(t4)
.save v(t5) v(t6) v(t7) v(t8) v(t9)
.save v(t10) v(t11) v(t12) v(t13) v(t14)
.save v(e0) v(e1) v(e2) v(e3) v(e4)
.save v(e5) v(e6) v(e7) v(e8) v(e9)
.save v(e10) v(e11) v(e12) v(e13) v(e14)
.save v(xmux.xg0.enable) v(xmux.xg1.enable) v(xmux.xg2.enable) v(xmux.xg3.enable) v(xmux.xg4.enable)
.save v(xmux.xg5.enable) v(xmux.xg6.enable) v(xmux.xg7.enable) v(xmux.xg8.enable) v(xmux.xg9.enable)
.save v(xmux.xg10.enable) v(xmux.xg11.enable) v(xmux.xg12.enable) v(xmux.xg13.enable) v(xmux.xg14.enable)
* The deck only counts edges and reads words, so the step limit is 25 ps, not the print step.
.option bypass=1
.tran 5p {stop_time} 0 25p

.control
set num_threads=1
run
linearize
let half = mean(v(vdd)) / 2
let step = time[1] - time[0]
let npts = length(time)
let last = npts - 1

* RISING EDGES
* Edge vectors are one point shorter than the trace and line up with edge_time.
let edge_time = time[1,last]
let out_high = v(sck) gt half
let rck_high = v(t0) gt half
let out_rise = out_high[1,last] * (1 - out_high[0,last - 1])
let rck_rise = rck_high[1,last] * (1 - rck_high[0,last - 1])

* MAKES
* A step starts when a second enable rises at the mux inputs.
let requested = (v(e0) gt half) + (v(e1) gt half) + (v(e2) gt half)
let requested = requested + (v(e3) gt half) + (v(e4) gt half) + (v(e5) gt half)
let requested = requested + (v(e6) gt half) + (v(e7) gt half) + (v(e8) gt half)
let requested = requested + (v(e9) gt half) + (v(e10) gt half) + (v(e11) gt half)
let requested = requested + (v(e12) gt half) + (v(e13) gt half) + (v(e14) gt half)
let made = requested gt 1.5
let make_rise = made[1,last] * (1 - made[0,last - 1])

* RUNTS
* A pulse high for less than 300 ps leaves nothing in the eroded trace.
let runt_points = floor(300e-12 / step + 0.5)
let eroded = out_high
let width = 1
while width lt runt_points
  let shift = width
  if 2 * width gt runt_points
    let shift = runt_points - width
  end
  let keep = length(eroded) - shift
  let eroded = eroded[0,keep - 1] * eroded[shift,keep + shift - 1]
  let width = width + shift
end
let eroded_last = length(eroded) - 1
let eroded_time = time[1,eroded_last]
let eroded_rise = eroded[1,eroded_last] * (1 - eroded[0,eroded_last - 1])

* SELECTION
* The gate enables inside the mux, read where they are settled.
let sel_count = (v(xmux.xg0.enable) gt half) + (v(xmux.xg1.enable) gt half) + (v(xmux.xg2.enable) gt half)
let sel_count = sel_count + (v(xmux.xg3.enable) gt half) + (v(xmux.xg4.enable) gt half) + (v(xmux.xg5.enable) gt half)
let sel_count = sel_count + (v(xmux.xg6.enable) gt half) + (v(xmux.xg7.enable) gt half) + (v(xmux.xg8.enable) gt half)
let sel_count = sel_count + (v(xmux.xg9.enable) gt half) + (v(xmux.xg10.enable) gt half) + (v(xmux.xg11.enable) gt half)
let sel_count = sel_count + (v(xmux.xg12.enable) gt half) + (v(xmux.xg13.enable) gt half) + (v(xmux.xg14.enable) gt half)
let sel_tap = (v(xmux.xg1.enable) gt half) + 2 * (v(xmux.xg2.enable) gt half) + 3 * (v(xmux.xg3.enable) gt half)
let sel_tap = sel_tap + 4 * (v(xmux.xg4.enable) gt half) + 5 * (v(xmux.xg5.enable) gt half) + 6 * (v(xmux.xg6.enable) gt half)
let sel_tap = sel_tap + 7 * (v(xmux.xg7.enable) gt half) + 8 * (v(xmux.xg8.enable) gt half) + 9 * (v(xmux.xg9.enable) gt half)
let sel_tap = sel_tap + 10 * (v(xmux.xg10.enable) gt half) + 11 * (v(xmux.xg11.enable) gt half) + 12 * (v(xmux.xg12.enable) gt half)
let sel_tap = sel_tap + 13 * (v(xmux.xg13.enable) gt half) + 14 * (v(xmux.xg14.enable) gt half)

* QUIET POINTS
* One nanosecond before each make and at the end of the run.
let requests = floor(mean(make_rise) * length(make_rise) + 0.5)
let quiet = vector(requests + 1)
let tap = vector(requests + 1)
let onehot = vector(requests + 1)
let previous = 0
let index = 0
while index lt requests
  let previous = vecmin(edge_time + 1 - make_rise * (edge_time gt previous + 1e-12))
  let quiet[index] = previous - 1e-9
  let index = index + 1
end
let quiet[requests] = time[last] - 1e-9
let index = 0
while index le requests
  let point = floor(quiet[index] / step + 0.5)
  let onehot[index] = sel_count[point]
  let tap[index] = sel_tap[point]
  let index = index + 1
end

* tap 7 reached from tap 0 samples as tap -1
let index = 1
while index le requests
  if tap[index] - tap[index - 1] gt 6
    let tap[index] = tap[index] - 8
  end
  let index = index + 1
end

* STEPS
let steps = 0
let index = 0
while index lt requests
  if (onehot[index] eq 1) & (onehot[index + 1] eq 1) & (abs(tap[index + 1] - tap[index]) eq 1)
    let steps = steps + 1
  end
  let index = index + 1
end

* EDGES AGAINST RCK
* Window j runs from 500 ps after the last sck edge before quiet point j to the same point
* of quiet point j+1. Its RCK window is the same span less the tap and mux delay.
let anchor = vector(requests + 1)
let index = 0
while index le requests
  let anchor[index] = vecmax(edge_time * out_rise * (edge_time lt quiet[index]))
  let index = index + 1
end
let origin = anchor[0] - 125e-12 * tap[0]
let mux_delay = origin - vecmax(edge_time * rck_rise * (edge_time lt origin))
let edge_errors = 0
let index = 0
while index lt requests
  let low = anchor[index] + 500e-12
  let high = anchor[index + 1] + 500e-12
  let out_count = floor(mean(out_rise * (edge_time gt low) * (edge_time le high)) * length(out_rise) + 0.5)
  let whole = floor(mean(eroded_rise * (eroded_time gt low) * (eroded_time le high)) * length(eroded_rise) + 0.5)
  let low = low - 125e-12 * tap[index] - mux_delay
  let high = high - 125e-12 * tap[index + 1] - mux_delay
  let rck_count = floor(mean(rck_rise * (edge_time gt low) * (edge_time le high)) * length(rck_rise) + 0.5)
  let edge_errors = edge_errors + abs(out_count - rck_count) + out_count - whole
  let index = index + 1
end

* WORDS
* Words are read at the CK250 falling edge, half a word after capture, from 23 ns on.
* The first two words only seed the PRBS check.
let ck_high = v(ck250) gt half
let ck_fall = ck_high[0,last - 1] * (1 - ck_high[1,last])
let first_fall = vecmin(edge_time + 1 - ck_fall * (edge_time gt 23e-9))
let words = floor((time[last] - first_fall) / 4e-9)
if words lt 3
  let words = 3
end
let bits = vector(4 * words)
let word = 0
while word lt words
  let point = floor((first_fall + word * 4e-9) / step + 0.5)
  let bits[4 * word] = v(q0)[point] gt half
  let bits[4 * word + 1] = v(q1)[point] gt half
  let bits[4 * word + 2] = v(q2)[point] gt half
  let bits[4 * word + 3] = v(q3)[point] gt half
  let word = word + 1
end

* PRBS7 continuation, b(n) = b(n-6) xor b(n-7)
let word_errors = 0
let word = 2
while word lt words
  let wrong = 0
  let bit = 4 * word
  while bit lt 4 * word + 4
    let expected = bits[bit - 6] + bits[bit - 7] - 2 * bits[bit - 6] * bits[bit - 7]
    if expected ne bits[bit]
      let wrong = 1
    end
    let bit = bit + 1
  end
  let word_errors = word_errors + wrong
  let word = word + 1
end

* ENABLES AGAINST THEIR OWN TAPS
* Every change of a gate enable must land while its own tap is below 10% of the supply.
let settled = edge_time gt 5e-9
let enable_changes = 0
let enable_late = 0
let gate_on = v(xmux.xg0.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t0)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg1.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t1)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg2.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t2)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg3.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t3)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg4.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t4)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg5.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t5)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg6.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t6)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg7.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t7)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg8.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t8)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg9.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t9)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg10.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t10)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg11.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t11)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg12.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t12)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg13.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t13)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)
let gate_on = v(xmux.xg14.enable) gt half
let gate_change = abs(gate_on[1,last] - gate_on[0,last - 1]) * settled
let tap_up = v(t14)[1,last] gt (0.2 * half)
let enable_changes = enable_changes + floor(mean(gate_change) * length(gate_change) + 0.5)
let enable_late = enable_late + floor(mean(gate_change * tap_up) * length(gate_change) + 0.5)

let mux_delay_ps = mux_delay * 1e12
echo "edge_errors = $&edge_errors"
echo "steps = $&steps"
echo "word_errors = $&word_errors"
echo "mux_delay = $&mux_delay_ps"
echo "enable_changes = $&enable_changes"
echo "enable_late = $&enable_late"
echo "words = $&words"
rusage all
.endc
.end
