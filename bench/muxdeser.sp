Tap mux stepping and deserialiser word capture
.include ../netlist/mux15.spice
.include ../netlist/deser4.spice
.include muxdeser/stimulus.spice

* TAPS
* Stand-in for the slaved line: 1 GHz, 125 ps apart, 40 ps edges behind a tap buffer's resistance.
.param tap_r=500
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
Cw_t0 t0 0 10f   $ wire estimate
Cw_t1 t1 0 10f   $ wire estimate
Cw_t2 t2 0 10f   $ wire estimate
Cw_t3 t3 0 10f   $ wire estimate
Cw_t4 t4 0 10f   $ wire estimate
Cw_t5 t5 0 10f   $ wire estimate
Cw_t6 t6 0 10f   $ wire estimate
Cw_t7 t7 0 10f   $ wire estimate
Cw_t8 t8 0 10f   $ wire estimate
Cw_t9 t9 0 10f   $ wire estimate
Cw_t10 t10 0 10f $ wire estimate
Cw_t11 t11 0 10f $ wire estimate
Cw_t12 t12 0 10f $ wire estimate
Cw_t13 t13 0 10f $ wire estimate
Cw_t14 t14 0 10f $ wire estimate

* edge mux inputs on the same taps
Xedge_gate0 t0 0 edge_g0 vdd 0 clkgate
Xedge_gate1 t1 0 edge_g1 vdd 0 clkgate
Xedge_gate2 t2 0 edge_g2 vdd 0 clkgate
Xedge_gate3 t3 0 edge_g3 vdd 0 clkgate
Xedge_gate4 t4 0 edge_g4 vdd 0 clkgate
Xedge_gate5 t5 0 edge_g5 vdd 0 clkgate
Xedge_gate6 t6 0 edge_g6 vdd 0 clkgate
Xedge_gate7 t7 0 edge_g7 vdd 0 clkgate
Xedge_gate8 t8 0 edge_g8 vdd 0 clkgate
Xedge_gate9 t9 0 edge_g9 vdd 0 clkgate
Xedge_gate10 t10 0 edge_g10 vdd 0 clkgate
Xedge_gate11 t11 0 edge_g11 vdd 0 clkgate
Xedge_gate12 t12 0 edge_g12 vdd 0 clkgate
Xedge_gate13 t13 0 edge_g13 vdd 0 clkgate
Xedge_gate14 t14 0 edge_g14 vdd 0 clkgate

* LOGIC STAND-INS
Vdd vdd 0 {vdd}
Rrst rst_src rst 1k
Rup up_src up 1k
Rdn dn_src dn 1k
Rline line_src line 1k

Vdiv_rst div_rst_src 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
Rdiv_rst div_rst_src div_rst 1k

* sampler stand-in
* A leaf flop on sck takes the line, so d follows sck by a clock to q delay at every corner.
Xsampler line sck 0 data data_b vdd 0 dffr
Cw_data data 0 5f $ wire estimate

* DEVICES UNDER TEST
Xmuxd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 up dn rst sck vdd 0 mux15_d
Cw_sck sck 0 15f $ wire estimate
Xdiv t0 div_rst ck250 ck125 vdd 0 ckdiv
Xdeser data sck ck250 rst q0 q1 q2 q3 vdd 0 deser4

.save v(vdd) v(t0) v(sck) v(up) v(dn) v(ck250) v(q0) v(q1) v(q2) v(q3)
.save v(xmuxd.s0) v(xmuxd.s1) v(xmuxd.s2) v(xmuxd.s3) v(xmuxd.s4) v(xmuxd.s5) v(xmuxd.s6)
.save v(xmuxd.s7) v(xmuxd.s8) v(xmuxd.s9) v(xmuxd.s10) v(xmuxd.s11) v(xmuxd.s12) v(xmuxd.s13)
.save v(xmuxd.s14)
.tran 5p {stop_time}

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
let request_high = (v(up) gt half) + (v(dn) gt half)
let out_rise = out_high[1,last] * (1 - out_high[0,last - 1])
let rck_rise = rck_high[1,last] * (1 - rck_high[0,last - 1])
let request_rise = request_high[1,last] * (1 - request_high[0,last - 1])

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
let sel_count = (v(xmuxd.s0) gt half) + (v(xmuxd.s1) gt half) + (v(xmuxd.s2) gt half)
let sel_count = sel_count + (v(xmuxd.s3) gt half) + (v(xmuxd.s4) gt half) + (v(xmuxd.s5) gt half)
let sel_count = sel_count + (v(xmuxd.s6) gt half) + (v(xmuxd.s7) gt half) + (v(xmuxd.s8) gt half)
let sel_count = sel_count + (v(xmuxd.s9) gt half) + (v(xmuxd.s10) gt half) + (v(xmuxd.s11) gt half)
let sel_count = sel_count + (v(xmuxd.s12) gt half) + (v(xmuxd.s13) gt half) + (v(xmuxd.s14) gt half)
let sel_tap = (v(xmuxd.s1) gt half) + 2 * (v(xmuxd.s2) gt half) + 3 * (v(xmuxd.s3) gt half)
let sel_tap = sel_tap + 4 * (v(xmuxd.s4) gt half) + 5 * (v(xmuxd.s5) gt half) + 6 * (v(xmuxd.s6) gt half)
let sel_tap = sel_tap + 7 * (v(xmuxd.s7) gt half) + 8 * (v(xmuxd.s8) gt half) + 9 * (v(xmuxd.s9) gt half)
let sel_tap = sel_tap + 10 * (v(xmuxd.s10) gt half) + 11 * (v(xmuxd.s11) gt half)
let sel_tap = sel_tap + 12 * (v(xmuxd.s12) gt half) + 13 * (v(xmuxd.s13) gt half)
let sel_tap = sel_tap + 14 * (v(xmuxd.s14) gt half)

* QUIET POINTS
* One nanosecond before each request and at the end of the run.
let requests = floor(mean(request_rise) * length(request_rise) + 0.5)
let quiet = vector(requests + 1)
let tap = vector(requests + 1)
let onehot = vector(requests + 1)
let previous = 0
let index = 0
while index lt requests
  let previous = vecmin(edge_time + 1 - request_rise * (edge_time gt previous + 1e-12))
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
* Words are read at the CK250 falling edge, half a word after capture, from 28 ns on.
* The first two words only seed the PRBS check.
let ck_high = v(ck250) gt half
let ck_fall = ck_high[0,last - 1] * (1 - ck_high[1,last])
let first_fall = vecmin(edge_time + 1 - ck_fall * (edge_time gt 28e-9))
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

echo "edge_errors = $&edge_errors"
echo "steps = $&steps"
echo "word_errors = $&word_errors"
.endc
.end
