dll start-up: the master DLL from the fastest setting to lock

.include @HEADER@
.include @CELLS@
.include @DLL@

* SUPPLY AND CLOCKS
* The clock stands in for the receiver output (40 ps edges through 100 ohm).
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock clocksrc ckin 100

* MASTER DLL
xdll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd 0 dll
Cwpd3 pd3 0 5f $ wire estimate

* RESET
vreset resetsrc 0 pwl(0 {vdd} 10n {vdd} 10.04n 0)
rreset resetsrc rst 100

* START-UP SEQUENCER
* XSPICE stand-in for the logic on CK125. force_slow is held until pd reads early at eight
* samples in a row. The acquisition code then runs for a fixed twelve CK125 cycles, the same
* at every corner, in place of the logic's reversal count, and the tracking code follows.
* CK125 samples 100 ps after a clock edge, before pd moves.
vck125 ck125src 0 pulse(0 1 0.6n 20p 20p 3.98n 8n)
abridge [ck125src pd rst] [ck125 pdsample rstsample] adcbridge
.model adcbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model andgate d_and(rise_delay=10p fall_delay=10p)
.model orgate d_or(rise_delay=10p fall_delay=10p)
.model norgate d_nor(rise_delay=10p fall_delay=10p)
.model invgate d_inverter(rise_delay=10p fall_delay=10p)
.model onesource d_pullup(load=1f)

* eight early samples in a row
aearly1 pdsample ck125 null rstsample early1 null dflop
aearly2 early1 ck125 null rstsample early2 null dflop
aearly3 early2 ck125 null rstsample early3 null dflop
aearly4 early3 ck125 null rstsample early4 null dflop
aearly5 early4 ck125 null rstsample early5 null dflop
aearly6 early5 ck125 null rstsample early6 null dflop
aearly7 early6 ck125 null rstsample early7 null dflop
aearly8 early7 ck125 null rstsample early8 null dflop
aeight [early1 early2 early3 early4 early5 early6 early7 early8] eightearly andgate
aclosenext [eightearly closed] closenext orgate
aclosed closenext ck125 null rstsample closed null dflop

* acquisition for twelve cycles
aacquired1 closed ck125 null rstsample acquired1 null dflop
aacquired2 acquired1 ck125 null rstsample acquired2 null dflop
aacquired3 acquired2 ck125 null rstsample acquired3 null dflop
aacquired4 acquired3 ck125 null rstsample acquired4 null dflop
aacquired5 acquired4 ck125 null rstsample acquired5 null dflop
aacquired6 acquired5 ck125 null rstsample acquired6 null dflop
aacquired7 acquired6 ck125 null rstsample acquired7 null dflop
aacquired8 acquired7 ck125 null rstsample acquired8 null dflop
aacquired9 acquired8 ck125 null rstsample acquired9 null dflop
aacquired10 acquired9 ck125 null rstsample acquired10 null dflop
aacquired11 acquired10 ck125 null rstsample acquired11 null dflop
aacquired12 acquired11 ck125 null rstsample acquired12 null dflop
atracking acquired12 trackingb invgate
aacquire [closed trackingb] acquire andgate
aforce [closed rstsample] forcedb norgate
aone one onesource

* code 1 while forced slow and in tracking, 15 in acquisition
adrive [forcedb acquire acquire acquire one] [force_slow c3 c2 c1 c0] dacbridge
.model dacbridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=40p t_fall=40p)

.option bypass=1
.tran 50p 300n

.control
set num_threads=1
save v(vdd) v(vctrl) v(vbp) v(pd3) v(xdll.tap0) v(xdll.tap1) v(xdll.tap2) v(xdll.tap3) v(xdll.tap4) v(xdll.tap5) v(xdll.tap6) v(xdll.tap7) v(xdll.tap8)
run
let half = v(vdd)[0]/2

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

* LOCKED MASTER LINE
meas tran lock0t0 when v(xdll.tap0)=$&half rise=1 td=288n
meas tran lock0t1 when v(xdll.tap1)=$&half rise=1 td=$&lock0t0
meas tran lock0t2 when v(xdll.tap2)=$&half rise=1 td=$&lock0t1
meas tran lock0t3 when v(xdll.tap3)=$&half rise=1 td=$&lock0t2
meas tran lock0t4 when v(xdll.tap4)=$&half rise=1 td=$&lock0t3
meas tran lock0t5 when v(xdll.tap5)=$&half rise=1 td=$&lock0t4
meas tran lock0t6 when v(xdll.tap6)=$&half rise=1 td=$&lock0t5
meas tran lock0t7 when v(xdll.tap7)=$&half rise=1 td=$&lock0t6
meas tran lock0t8 when v(xdll.tap8)=$&half rise=1 td=$&lock0t7
meas tran lock1t0 when v(xdll.tap0)=$&half fall=1 td=291n
meas tran lock1t1 when v(xdll.tap1)=$&half fall=1 td=$&lock1t0
meas tran lock1t2 when v(xdll.tap2)=$&half fall=1 td=$&lock1t1
meas tran lock1t3 when v(xdll.tap3)=$&half fall=1 td=$&lock1t2
meas tran lock1t4 when v(xdll.tap4)=$&half fall=1 td=$&lock1t3
meas tran lock1t5 when v(xdll.tap5)=$&half fall=1 td=$&lock1t4
meas tran lock1t6 when v(xdll.tap6)=$&half fall=1 td=$&lock1t5
meas tran lock1t7 when v(xdll.tap7)=$&half fall=1 td=$&lock1t6
meas tran lock1t8 when v(xdll.tap8)=$&half fall=1 td=$&lock1t7
meas tran lock2t0 when v(xdll.tap0)=$&half rise=1 td=294n
meas tran lock2t1 when v(xdll.tap1)=$&half rise=1 td=$&lock2t0
meas tran lock2t2 when v(xdll.tap2)=$&half rise=1 td=$&lock2t1
meas tran lock2t3 when v(xdll.tap3)=$&half rise=1 td=$&lock2t2
meas tran lock2t4 when v(xdll.tap4)=$&half rise=1 td=$&lock2t3
meas tran lock2t5 when v(xdll.tap5)=$&half rise=1 td=$&lock2t4
meas tran lock2t6 when v(xdll.tap6)=$&half rise=1 td=$&lock2t5
meas tran lock2t7 when v(xdll.tap7)=$&half rise=1 td=$&lock2t6
meas tran lock2t8 when v(xdll.tap8)=$&half rise=1 td=$&lock2t7
meas tran lock3t0 when v(xdll.tap0)=$&half fall=1 td=297n
meas tran lock3t1 when v(xdll.tap1)=$&half fall=1 td=$&lock3t0
meas tran lock3t2 when v(xdll.tap2)=$&half fall=1 td=$&lock3t1
meas tran lock3t3 when v(xdll.tap3)=$&half fall=1 td=$&lock3t2
meas tran lock3t4 when v(xdll.tap4)=$&half fall=1 td=$&lock3t3
meas tran lock3t5 when v(xdll.tap5)=$&half fall=1 td=$&lock3t4
meas tran lock3t6 when v(xdll.tap6)=$&half fall=1 td=$&lock3t5
meas tran lock3t7 when v(xdll.tap7)=$&half fall=1 td=$&lock3t6
meas tran lock3t8 when v(xdll.tap8)=$&half fall=1 td=$&lock3t7
let lock_d8_ps = (lock0t8 - lock0t0 + lock1t8 - lock1t0 + lock2t8 - lock2t0 + lock3t8 - lock3t0)/4/1p
meas tran vctrl_lock avg v(vctrl) from=280n to=300n
meas tran vbp_lock avg v(vbp) from=280n to=300n
meas tran vctrlbefore avg v(vctrl) from=260n to=280n
let vctrl_drift_mv = abs(vctrl_lock - vctrlbefore)/1m
let locked = (abs(lock_d8_ps - 1000) lt 30) * (vctrl_drift_mv lt 3)
echo figure lock_d8_ps $&lock_d8_ps
echo figure vctrl_lock $&vctrl_lock
echo figure vbp_lock $&vbp_lock
echo figure vctrl_drift_mv $&vctrl_drift_mv
echo figure locked $&locked

* DETECTOR 3 AND DUTY CYCLE AT LOCK
* pd3 must stay low at lock, and it misreads when tap 0 is high for more than 62.5% of a period.
meas tran pd3max max v(pd3) from=280n to=300n
let pd3_lock = pd3max gt half
meas tran dutyfall when v(xdll.tap0)=$&half fall=1 td=$&lock0t0
meas tran dutyrise when v(xdll.tap0)=$&half rise=1 td=$&dutyfall
let duty_pct = (dutyfall - lock0t0)/(dutyrise - lock0t0)*100
echo figure pd3_lock $&pd3_lock
echo figure duty_pct $&duty_pct

* TIME TO LOCK
* time after reset at which VCTRL first comes within 5 mV of its locked value
let nearlock = abs(v(vctrl) - vctrl_lock) lt 0.005
let lock_ns = (vecmin(time + (1 - nearlock)) - 10n)/1n
echo figure lock_ns $&lock_ns
rusage all
.endc
.end
