Tap mux delay, duty cycle and neighbour pairs
.include ../netlist/mux15.spice

* TAPS
* Stand-in for the slaved line: 1 GHz taps 125 ps apart behind the tap buffer's resistance.
.param tap_r=1.5k
Vtap0 tap_src0 0 PULSE(0 {vdd} 500p 40p 40p 460p 1n)
Vtap1 tap_src1 0 PULSE(0 {vdd} 625p 40p 40p 460p 1n)
Vtap2 tap_src2 0 PULSE(0 {vdd} 750p 40p 40p 460p 1n)
Vtap3 tap_src3 0 PULSE(0 {vdd} 875p 40p 40p 460p 1n)
Vtap4 tap_src4 0 PULSE(0 {vdd} 1000p 40p 40p 460p 1n)
Vtap5 tap_src5 0 PULSE(0 {vdd} 1125p 40p 40p 460p 1n)
Vtap6 tap_src6 0 PULSE(0 {vdd} 1250p 40p 40p 460p 1n)
Vtap7 tap_src7 0 PULSE(0 {vdd} 1375p 40p 40p 460p 1n)
Vtap8 tap_src8 0 PULSE(0 {vdd} 1500p 40p 40p 460p 1n)
Vtap9 tap_src9 0 PULSE(0 {vdd} 1625p 40p 40p 460p 1n)
Vtap10 tap_src10 0 PULSE(0 {vdd} 1750p 40p 40p 460p 1n)
Vtap11 tap_src11 0 PULSE(0 {vdd} 1875p 40p 40p 460p 1n)
Vtap12 tap_src12 0 PULSE(0 {vdd} 2000p 40p 40p 460p 1n)
Vtap13 tap_src13 0 PULSE(0 {vdd} 2125p 40p 40p 460p 1n)
Vtap14 tap_src14 0 PULSE(0 {vdd} 2250p 40p 40p 460p 1n)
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
Cw_t0 t0 0 20f $ wire estimate
Cw_t1 t1 0 20f $ wire estimate
Cw_t2 t2 0 20f $ wire estimate
Cw_t3 t3 0 20f $ wire estimate
Cw_t4 t4 0 20f $ wire estimate
Cw_t5 t5 0 20f $ wire estimate
Cw_t6 t6 0 20f $ wire estimate
Cw_t7 t7 0 20f $ wire estimate
Cw_t8 t8 0 20f $ wire estimate
Cw_t9 t9 0 20f $ wire estimate
Cw_t10 t10 0 20f $ wire estimate
Cw_t11 t11 0 20f $ wire estimate
Cw_t12 t12 0 20f $ wire estimate
Cw_t13 t13 0 20f $ wire estimate
Cw_t14 t14 0 20f $ wire estimate

* ENABLES
* Data mux at tap 9, then taps 9 and 10. Edge mux at tap 0, then taps 0 and 7.
Vdd vdd 0 {vdd}
Ven_on on_src 0 {vdd}
Vmake_d make_d_src 0 PWL(0 0 6.3n 0 6.4n {vdd})
Vmake_e make_e_src 0 PWL(0 0 6.3n 0 6.4n {vdd})
Ren_d9 on_src ed9 1k
Ren_d10 make_d_src ed10 1k
Ren_e0 on_src ee0 1k
Ren_e7 make_e_src ee7 1k
Cw_ed9 ed9 0 10f $ wire estimate
Cw_ed10 ed10 0 10f $ wire estimate
Cw_ee0 ee0 0 10f $ wire estimate
Cw_ee7 ee7 0 10f $ wire estimate

* DEVICES UNDER TEST
Xmux_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ 0 0 0 0 0 0 0 0 0 ed9 ed10 0 0 0 0 sck_d vdd 0 mux15
Xmux_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ ee0 0 0 0 0 0 0 ee7 0 0 0 0 0 0 0 sck_e vdd 0 mux15

* LOADS
* Both samplers, and on sck_d the clock pins of deser4 and deser4e. Each has eleven flop clock
* inputs and an inverter, about the gate area of seven inv4 inputs.
Vin in_src 0 1.4
Vref ref_src 0 1.26
Rin in_src in 1k
Rref ref_src ref 1k
Xsampler_d in ref sck_d q_d qb_d vdd 0 sampler
Xsampler_e in ref sck_e q_e qb_e vdd 0 sampler
Xdeser_clock0 sck_d deser_clock0 vdd 0 inv4
Xdeser_clock1 sck_d deser_clock1 vdd 0 inv4
Xdeser_clock2 sck_d deser_clock2 vdd 0 inv4
Xdeser_clock3 sck_d deser_clock3 vdd 0 inv4
Xdeser_clock4 sck_d deser_clock4 vdd 0 inv4
Xdeser_clock5 sck_d deser_clock5 vdd 0 inv4
Xdeser_clock6 sck_d deser_clock6 vdd 0 inv4
Xdeser_clock7 sck_d deser_clock7 vdd 0 inv4
Xdeser_clock8 sck_d deser_clock8 vdd 0 inv4
Xdeser_clock9 sck_d deser_clock9 vdd 0 inv4
Xdeser_clock10 sck_d deser_clock10 vdd 0 inv4
Xdeser_clock11 sck_d deser_clock11 vdd 0 inv4
Xdeser_clock12 sck_d deser_clock12 vdd 0 inv4
Xdeser_clock13 sck_d deser_clock13 vdd 0 inv4
Cw_sck_d sck_d 0 20f $ wire estimate
Cw_sck_e sck_e 0 10f $ wire estimate

.save v(vdd) v(t0) v(t7) v(t9) v(t10) v(sck_d) v(sck_e) v(xmux_d.xg10.enable) v(xmux_e.xg7.enable)
.option bypass=1
.tran 5p 12n

.control
set num_threads=1
run
linearize
let half = mean(v(vdd)) / 2
let step = time[1] - time[0]
let last = length(time) - 1

* SINGLE TAP
meas tran tap9_rise when v(t9)=$&half rise=1 td=3n
meas tran sck_d_rise when v(sck_d)=$&half rise=1 td=$&tap9_rise
meas tran sck_d_fall when v(sck_d)=$&half fall=1 td=$&sck_d_rise
meas tran sck_d_next when v(sck_d)=$&half rise=1 td=$&sck_d_fall
meas tran tap0_rise when v(t0)=$&half rise=1 td=3n
meas tran sck_e_rise when v(sck_e)=$&half rise=1 td=$&tap0_rise
meas tran sck_e_fall when v(sck_e)=$&half fall=1 td=$&sck_e_rise
meas tran sck_e_next when v(sck_e)=$&half rise=1 td=$&sck_e_fall
let delay_d = (sck_d_rise - tap9_rise) * 1e12
let delay_e = (sck_e_rise - tap0_rise) * 1e12
let duty_d = 100 * (sck_d_fall - sck_d_rise) / (sck_d_next - sck_d_rise)
let duty_e = 100 * (sck_e_fall - sck_e_rise) / (sck_e_next - sck_e_rise)

* PAIRS
meas tran pair_d_rise when v(sck_d)=$&half rise=1 td=10n
meas tran pair_d_fall when v(sck_d)=$&half fall=1 td=$&pair_d_rise
meas tran pair_d_next when v(sck_d)=$&half rise=1 td=$&pair_d_fall
meas tran pair_e_rise when v(sck_e)=$&half rise=1 td=10n
meas tran pair_e_fall when v(sck_e)=$&half fall=1 td=$&pair_e_rise
meas tran pair_e_next when v(sck_e)=$&half rise=1 td=$&pair_e_fall
let pair_duty_d = 100 * (pair_d_fall - pair_d_rise) / (pair_d_next - pair_d_rise)
let pair_duty_e = 100 * (pair_e_fall - pair_e_rise) / (pair_e_next - pair_e_rise)

* RISING EDGES
* Seven RCK cycles once the flops hold their enables, across the make at 6.4 ns.
let edge_time = time[1,last]
let window_d = (edge_time gt 4.25e-9) * (edge_time le 11.25e-9)
let window_e = (edge_time gt 4.5e-9) * (edge_time le 11.5e-9)
let high_d = v(sck_d) gt half
let high_e = v(sck_e) gt half
let rise_d = high_d[1,last] * (1 - high_d[0,last - 1]) * window_d
let rise_e = high_e[1,last] * (1 - high_e[0,last - 1]) * window_e
let edges_d = floor(mean(rise_d) * length(rise_d) + 0.5)
let edges_e = floor(mean(rise_e) * length(rise_e) + 0.5)

* ENABLE AGAINST ITS OWN TAP
* The made enable must reach the gate after its tap falls and before it rises again.
meas tran enable_d when v(xmux_d.xg10.enable)=$&half rise=1 td=6n
let early_d = enable_d - 1e-9
meas tran fall_d when v(t10)=$&half fall=1 td=$&early_d
meas tran next_d when v(t10)=$&half rise=1 td=$&enable_d
meas tran enable_e when v(xmux_e.xg7.enable)=$&half rise=1 td=6n
let early_e = enable_e - 1e-9
meas tran fall_e when v(t7)=$&half fall=1 td=$&early_e
meas tran next_e when v(t7)=$&half rise=1 td=$&enable_e
let enable_after_fall_d = (enable_d - fall_d) * 1e12
let enable_before_rise_d = (next_d - enable_d) * 1e12
let enable_after_fall_e = (enable_e - fall_e) * 1e12
let enable_before_rise_e = (next_e - enable_e) * 1e12

* TAP EDGE
let level_20 = 0.4 * half
let level_80 = 1.6 * half
meas tran tap_20 when v(t9)=$&level_20 rise=1 td=3n
meas tran tap_80 when v(t9)=$&level_80 rise=1 td=3n
let tap_rise = (tap_80 - tap_20) * 1e12

echo "delay_d = $&delay_d"
echo "delay_e = $&delay_e"
echo "duty_d = $&duty_d"
echo "duty_e = $&duty_e"
echo "pair_duty_d = $&pair_duty_d"
echo "pair_duty_e = $&pair_duty_e"
echo "edges_d = $&edges_d"
echo "edges_e = $&edges_e"
echo "enable_after_fall_d = $&enable_after_fall_d"
echo "enable_before_rise_d = $&enable_before_rise_d"
echo "enable_after_fall_e = $&enable_after_fall_e"
echo "enable_before_rise_e = $&enable_before_rise_e"
echo "tap_rise = $&tap_rise"
rusage all
.endc
.end
