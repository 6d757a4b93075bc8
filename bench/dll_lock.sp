dll lock: the master DLL from reset to lock, run by the shipped logic at its reset values

.include @HEADER@
.include @CELLS@
.include @DLL@

* SUPPLY AND CLOCK
* The clock stands in for the receiver output (40 ps edges through 100 ohm).
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock clocksrc ckin 100

* MASTER DLL
xdll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd 0 dll
Cwpd3 pd3 0 5f $ wire estimate

* RESET
* rst_n starts high and falls, because the logic's flops and the detector's rise counter reset on
* its falling edge; it is released half a period off the RCK edges.
vresetn resetnsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0 20.0n 0 20.04n {vdd})

* LOGIC
* fradq_logic in Icarus, with the slice's dividers in its wrapper (dll_logic.sv). The detectors
* are read 20 ps after they cross half the supply; the DLL reset reads high until the logic has
* been reset, so the operating point is the reset state.
abridge [clocksrc resetnsrc pd pd3] [rckd resetnd pdd pd3d] adcbridge
.model adcbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
alogic [rckd resetnd pdd pd3d] [rstd forced c3d c2d c1d c0d lockedd faild doned] logic
.model logic d_cosim simulation="ivlng" sim_args=[@LOGIC@]
areset [rstd] [rst] resetbridge
.model resetbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} input_load=1f t_rise=40p t_fall=40p)
adrive [forced c3d c2d c1d c0d lockedd faild doned] [force_slow c3 c2 c1 c0 locked fail done] dacbridge
.model dacbridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=40p t_fall=40p)

.option bypass=1
* The run stops 44 ns after the logic declares lock or fails (done), at @TSTOP@ otherwise.
.tran 50p @TSTOP@

.control
set num_threads=1
stop when v(done) > 0.8
save v(vdd) v(vctrl) v(vbp) v(pd) v(pd3) v(locked) v(fail) v(done) v(xdll.tap0) v(xdll.tap1) v(xdll.tap2) v(xdll.tap3) v(xdll.tap4) v(xdll.tap5) v(xdll.tap6) v(xdll.tap7) v(xdll.tap8)
run
let half = v(vdd)[0]/2
let last = length(time) - 1
let tend = time[last]

* FAST END, DURING RESET
meas tran fastrise0 when v(xdll.tap0)=$&half rise=1 td=6n
meas tran fastrise1 when v(xdll.tap1)=$&half rise=1 td=$&fastrise0
meas tran fastrise2 when v(xdll.tap2)=$&half rise=1 td=$&fastrise1
meas tran fastrise3 when v(xdll.tap3)=$&half rise=1 td=$&fastrise2
meas tran fastrise4 when v(xdll.tap4)=$&half rise=1 td=$&fastrise3
meas tran fastrise5 when v(xdll.tap5)=$&half rise=1 td=$&fastrise4
meas tran fastrise6 when v(xdll.tap6)=$&half rise=1 td=$&fastrise5
meas tran fastrise7 when v(xdll.tap7)=$&half rise=1 td=$&fastrise6
meas tran fastrise8 when v(xdll.tap8)=$&half rise=1 td=$&fastrise7
let d8_vdd_ui = (fastrise8 - fastrise0)/1n
echo figure d8_vdd_ui $&d8_vdd_ui

* LINE AT THE END OF THE RUN
* Four edges in the last 12 ns, and VCTRL over the last 20 ns against the 20 ns before.
let t12 = tend - 12n
let t9 = tend - 9n
let t6 = tend - 6n
let t3 = tend - 3n
let t20 = tend - 20n
let t40 = tend - 40n
meas tran lock0t0 when v(xdll.tap0)=$&half rise=1 td=$&t12
meas tran lock0t1 when v(xdll.tap1)=$&half rise=1 td=$&lock0t0
meas tran lock0t2 when v(xdll.tap2)=$&half rise=1 td=$&lock0t1
meas tran lock0t3 when v(xdll.tap3)=$&half rise=1 td=$&lock0t2
meas tran lock0t4 when v(xdll.tap4)=$&half rise=1 td=$&lock0t3
meas tran lock0t5 when v(xdll.tap5)=$&half rise=1 td=$&lock0t4
meas tran lock0t6 when v(xdll.tap6)=$&half rise=1 td=$&lock0t5
meas tran lock0t7 when v(xdll.tap7)=$&half rise=1 td=$&lock0t6
meas tran lock0t8 when v(xdll.tap8)=$&half rise=1 td=$&lock0t7
meas tran lock1t0 when v(xdll.tap0)=$&half fall=1 td=$&t9
meas tran lock1t1 when v(xdll.tap1)=$&half fall=1 td=$&lock1t0
meas tran lock1t2 when v(xdll.tap2)=$&half fall=1 td=$&lock1t1
meas tran lock1t3 when v(xdll.tap3)=$&half fall=1 td=$&lock1t2
meas tran lock1t4 when v(xdll.tap4)=$&half fall=1 td=$&lock1t3
meas tran lock1t5 when v(xdll.tap5)=$&half fall=1 td=$&lock1t4
meas tran lock1t6 when v(xdll.tap6)=$&half fall=1 td=$&lock1t5
meas tran lock1t7 when v(xdll.tap7)=$&half fall=1 td=$&lock1t6
meas tran lock1t8 when v(xdll.tap8)=$&half fall=1 td=$&lock1t7
meas tran lock2t0 when v(xdll.tap0)=$&half rise=1 td=$&t6
meas tran lock2t1 when v(xdll.tap1)=$&half rise=1 td=$&lock2t0
meas tran lock2t2 when v(xdll.tap2)=$&half rise=1 td=$&lock2t1
meas tran lock2t3 when v(xdll.tap3)=$&half rise=1 td=$&lock2t2
meas tran lock2t4 when v(xdll.tap4)=$&half rise=1 td=$&lock2t3
meas tran lock2t5 when v(xdll.tap5)=$&half rise=1 td=$&lock2t4
meas tran lock2t6 when v(xdll.tap6)=$&half rise=1 td=$&lock2t5
meas tran lock2t7 when v(xdll.tap7)=$&half rise=1 td=$&lock2t6
meas tran lock2t8 when v(xdll.tap8)=$&half rise=1 td=$&lock2t7
meas tran lock3t0 when v(xdll.tap0)=$&half fall=1 td=$&t3
meas tran lock3t1 when v(xdll.tap1)=$&half fall=1 td=$&lock3t0
meas tran lock3t2 when v(xdll.tap2)=$&half fall=1 td=$&lock3t1
meas tran lock3t3 when v(xdll.tap3)=$&half fall=1 td=$&lock3t2
meas tran lock3t4 when v(xdll.tap4)=$&half fall=1 td=$&lock3t3
meas tran lock3t5 when v(xdll.tap5)=$&half fall=1 td=$&lock3t4
meas tran lock3t6 when v(xdll.tap6)=$&half fall=1 td=$&lock3t5
meas tran lock3t7 when v(xdll.tap7)=$&half fall=1 td=$&lock3t6
meas tran lock3t8 when v(xdll.tap8)=$&half fall=1 td=$&lock3t7
let lock_d8_ps = (lock0t8 - lock0t0 + lock1t8 - lock1t0 + lock2t8 - lock2t0 + lock3t8 - lock3t0)/4/1p
meas tran vctrl_lock avg v(vctrl) from=$&t20 to=$&tend
meas tran vbp_lock avg v(vbp) from=$&t20 to=$&tend
meas tran vctrlbefore avg v(vctrl) from=$&t40 to=$&t20
let vctrl_drift_mv = abs(vctrl_lock - vctrlbefore)/1m
let line_locked = (abs(lock_d8_ps - 1000) lt 30) * (vctrl_drift_mv lt 3)
echo figure lock_d8_ps $&lock_d8_ps
echo figure vctrl_lock $&vctrl_lock
echo figure vbp_lock $&vbp_lock
echo figure vctrl_drift_mv $&vctrl_drift_mv
echo figure line_locked $&line_locked

* LOGIC AT THE END OF THE RUN
let logic_locked = v(locked)[last] gt half
let logic_fail = v(fail)[last] gt half
echo figure logic_locked $&logic_locked
echo figure logic_fail $&logic_fail

* DETECTOR 3 AND DUTY CYCLE AT THE END
* pd3 must stay low at lock, and it misreads when tap 0 is high for more than 62.5% of a period.
meas tran pd3max max v(pd3) from=$&t20 to=$&tend
let pd3_lock = pd3max gt half
meas tran dutyfall when v(xdll.tap0)=$&half fall=1 td=$&lock0t0
meas tran dutyrise when v(xdll.tap0)=$&half rise=1 td=$&dutyfall
let duty_pct = (dutyfall - lock0t0)/(dutyrise - lock0t0)*100
echo figure pd3_lock $&pd3_lock
echo figure duty_pct $&duty_pct
rusage all
.endc
.end
