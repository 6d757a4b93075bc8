Clock to q and setup time of the lean flip-flops
* Each dffq takes data that rises a set time before the clock edge at 2 ns and falls the
* same time before the edge at 3 ns. Every flop drives the d pin of another dffq.

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* Stand-in for the tap mux output with a light load
Vck ck_src 0 PULSE(0 {vdd} 0.98n 40p 40p 460p 1n)
Rck ck_src ck 300
Cw_ck ck 0 10f $ wire estimate

* DATA
.param off0=400p off1=300p off2=250p off3=200p off4=170p off5=140p off6=110p off7=80p off8=50p
Vd0 d0_src 0 PWL(0 0 {2n-off0-20p} 0 {2n-off0+20p} {vdd} {3n-off0-20p} {vdd} {3n-off0+20p} 0)
Vd1 d1_src 0 PWL(0 0 {2n-off1-20p} 0 {2n-off1+20p} {vdd} {3n-off1-20p} {vdd} {3n-off1+20p} 0)
Vd2 d2_src 0 PWL(0 0 {2n-off2-20p} 0 {2n-off2+20p} {vdd} {3n-off2-20p} {vdd} {3n-off2+20p} 0)
Vd3 d3_src 0 PWL(0 0 {2n-off3-20p} 0 {2n-off3+20p} {vdd} {3n-off3-20p} {vdd} {3n-off3+20p} 0)
Vd4 d4_src 0 PWL(0 0 {2n-off4-20p} 0 {2n-off4+20p} {vdd} {3n-off4-20p} {vdd} {3n-off4+20p} 0)
Vd5 d5_src 0 PWL(0 0 {2n-off5-20p} 0 {2n-off5+20p} {vdd} {3n-off5-20p} {vdd} {3n-off5+20p} 0)
Vd6 d6_src 0 PWL(0 0 {2n-off6-20p} 0 {2n-off6+20p} {vdd} {3n-off6-20p} {vdd} {3n-off6+20p} 0)
Vd7 d7_src 0 PWL(0 0 {2n-off7-20p} 0 {2n-off7+20p} {vdd} {3n-off7-20p} {vdd} {3n-off7+20p} 0)
Vd8 d8_src 0 PWL(0 0 {2n-off8-20p} 0 {2n-off8+20p} {vdd} {3n-off8-20p} {vdd} {3n-off8+20p} 0)
Rd0 d0_src d0 500
Rd1 d1_src d1 500
Rd2 d2_src d2 500
Rd3 d3_src d3 500
Rd4 d4_src d4 500
Rd5 d5_src d5 500
Rd6 d6_src d6 500
Rd7 d7_src d7 500
Rd8 d8_src d8 500

* DEVICES UNDER TEST
X0 d0 ck q0 vdd 0 dffq
X1 d1 ck q1 vdd 0 dffq
X2 d2 ck q2 vdd 0 dffq
X3 d3 ck q3 vdd 0 dffq
X4 d4 ck q4 vdd 0 dffq
X5 d5 ck q5 vdd 0 dffq
X6 d6 ck q6 vdd 0 dffq
X7 d7 ck q7 vdd 0 dffq
X8 d8 ck q8 vdd 0 dffq
Xreset d0 ck 0 qr vdd 0 dffrq

* next stages
Xload0 q0 ck load0 vdd 0 dffq
Xload1 q1 ck load1 vdd 0 dffq
Xload2 q2 ck load2 vdd 0 dffq
Xload3 q3 ck load3 vdd 0 dffq
Xload4 q4 ck load4 vdd 0 dffq
Xload5 q5 ck load5 vdd 0 dffq
Xload6 q6 ck load6 vdd 0 dffq
Xload7 q7 ck load7 vdd 0 dffq
Xload8 q8 ck load8 vdd 0 dffq
Xloadr qr ck loadr vdd 0 dffq

.save v(vdd) v(ck) v(qr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.tran 2p 3.6n

.control
set num_threads=1
run
let half = mean(v(vdd)) / 2
meas tran edge1 when v(ck)=$&half rise=2
meas tran edge2 when v(ck)=$&half rise=3
meas tran dffq_rise when v(q0)=$&half rise=1 td=1.5n
meas tran dffq_fall when v(q0)=$&half fall=1 td=2.5n
meas tran dffrq_rise when v(qr)=$&half rise=1 td=1.5n
meas tran dffrq_fall when v(qr)=$&half fall=1 td=2.5n
let dffq_tcq_rise_ps = (dffq_rise - edge1) * 1e12
let dffq_tcq_fall_ps = (dffq_fall - edge2) * 1e12
let dffrq_tcq_rise_ps = (dffrq_rise - edge1) * 1e12
let dffrq_tcq_fall_ps = (dffrq_fall - edge2) * 1e12

* SETUP
* The smallest offset at which clock to q grows by no more than 10% on both edges.
* A flop fails when its q has not crossed half the supply by then.
let offsets = vector(9)
let offsets[0] = 400
let offsets[1] = 300
let offsets[2] = 250
let offsets[3] = 200
let offsets[4] = 170
let offsets[5] = 140
let offsets[6] = 110
let offsets[7] = 80
let offsets[8] = 50
let limit_rise = edge1 + 1.1 * (dffq_rise - edge1)
let limit_fall = edge2 + 1.1 * (dffq_fall - edge2)
let dffq_setup_ps = 400
let passing = 1
foreach k 1 2 3 4 5 6 7 8
  meas tran level_rise find v(q$k) at=$&limit_rise
  meas tran level_fall find v(q$k) at=$&limit_fall
  if (level_rise lt half) | (level_fall gt half)
    let passing = 0
  end
  if passing eq 1
    let dffq_setup_ps = offsets[$k]
  end
end

echo "dffq_tcq_rise_ps = $&dffq_tcq_rise_ps"
echo "dffq_tcq_fall_ps = $&dffq_tcq_fall_ps"
echo "dffrq_tcq_rise_ps = $&dffrq_tcq_rise_ps"
echo "dffrq_tcq_fall_ps = $&dffrq_tcq_fall_ps"
echo "dffq_setup_ps = $&dffq_setup_ps"
rusage all
.endc
.end
