dll bench: start-up of the master DLL and the steps of one slaved line

.include ../netlist/dll.spice
.include ../netlist/line15.spice

* SUPPLY AND CLOCKS
* Both clocks stand in for the receiver output (40 ps edges through 100 ohm).
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock clocksrc ckin 100
* The slaved line is clocked from 275 ns only, to save CPU time. Its gates load VCTRL and vbp
* throughout, and the loop has time to settle again before the steps are measured.
vlineclock lineclocksrc 0 pulse(0 {vdd} 275.5n 40p 40p 460p 1n)
rlineclock lineclocksrc lineck 100

* MASTER DLL
xdll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd 0 dll
Cwpd3 pd3 0 5f $ wire estimate

* SLAVED LINE AND ITS TAP MUX LOADS
xline lineck vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 line15
xgatedata0 t0 0 gdata0 vdd 0 clkgate
xgateedge0 t0 0 gedge0 vdd 0 clkgate
xgatedata1 t1 0 gdata1 vdd 0 clkgate
xgateedge1 t1 0 gedge1 vdd 0 clkgate
xgatedata2 t2 0 gdata2 vdd 0 clkgate
xgateedge2 t2 0 gedge2 vdd 0 clkgate
xgatedata3 t3 0 gdata3 vdd 0 clkgate
xgateedge3 t3 0 gedge3 vdd 0 clkgate
xgatedata4 t4 0 gdata4 vdd 0 clkgate
xgateedge4 t4 0 gedge4 vdd 0 clkgate
xgatedata5 t5 0 gdata5 vdd 0 clkgate
xgateedge5 t5 0 gedge5 vdd 0 clkgate
xgatedata6 t6 0 gdata6 vdd 0 clkgate
xgateedge6 t6 0 gedge6 vdd 0 clkgate
xgatedata7 t7 0 gdata7 vdd 0 clkgate
xgateedge7 t7 0 gedge7 vdd 0 clkgate
xgatedata8 t8 0 gdata8 vdd 0 clkgate
xgateedge8 t8 0 gedge8 vdd 0 clkgate
xgatedata9 t9 0 gdata9 vdd 0 clkgate
xgateedge9 t9 0 gedge9 vdd 0 clkgate
xgatedata10 t10 0 gdata10 vdd 0 clkgate
xgateedge10 t10 0 gedge10 vdd 0 clkgate
xgatedata11 t11 0 gdata11 vdd 0 clkgate
xgateedge11 t11 0 gedge11 vdd 0 clkgate
xgatedata12 t12 0 gdata12 vdd 0 clkgate
xgateedge12 t12 0 gedge12 vdd 0 clkgate
xgatedata13 t13 0 gdata13 vdd 0 clkgate
xgateedge13 t13 0 gedge13 vdd 0 clkgate
xgatedata14 t14 0 gdata14 vdd 0 clkgate
xgateedge14 t14 0 gedge14 vdd 0 clkgate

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
save all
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
print d8_vdd_ui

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
meas tran vctrlbefore avg v(vctrl) from=260n to=280n
let vctrl_drift_mv = abs(vctrl_lock - vctrlbefore)/1m
let locked = (abs(lock_d8_ps - 1000) lt 30) * (vctrl_drift_mv lt 3)
print lock_d8_ps vctrl_lock vctrl_drift_mv locked

* TIME TO LOCK
* time after reset at which VCTRL first comes within 5 mV of its locked value
let nearlock = abs(v(vctrl) - vctrl_lock) lt 0.005
let lock_ns = (vecmin(time + (1 - nearlock)) - 10n)/1n
print lock_ns

* SLAVED LINE STEPS
meas tran line0t0 when v(t0)=$&half rise=1 td=288n
meas tran line0t1 when v(t1)=$&half rise=1 td=$&line0t0
meas tran line0t2 when v(t2)=$&half rise=1 td=$&line0t1
meas tran line0t3 when v(t3)=$&half rise=1 td=$&line0t2
meas tran line0t4 when v(t4)=$&half rise=1 td=$&line0t3
meas tran line0t5 when v(t5)=$&half rise=1 td=$&line0t4
meas tran line0t6 when v(t6)=$&half rise=1 td=$&line0t5
meas tran line0t7 when v(t7)=$&half rise=1 td=$&line0t6
meas tran line0t8 when v(t8)=$&half rise=1 td=$&line0t7
meas tran line0t9 when v(t9)=$&half rise=1 td=$&line0t8
meas tran line0t10 when v(t10)=$&half rise=1 td=$&line0t9
meas tran line0t11 when v(t11)=$&half rise=1 td=$&line0t10
meas tran line0t12 when v(t12)=$&half rise=1 td=$&line0t11
meas tran line0t13 when v(t13)=$&half rise=1 td=$&line0t12
meas tran line0t14 when v(t14)=$&half rise=1 td=$&line0t13
meas tran line1t0 when v(t0)=$&half fall=1 td=291n
meas tran line1t1 when v(t1)=$&half fall=1 td=$&line1t0
meas tran line1t2 when v(t2)=$&half fall=1 td=$&line1t1
meas tran line1t3 when v(t3)=$&half fall=1 td=$&line1t2
meas tran line1t4 when v(t4)=$&half fall=1 td=$&line1t3
meas tran line1t5 when v(t5)=$&half fall=1 td=$&line1t4
meas tran line1t6 when v(t6)=$&half fall=1 td=$&line1t5
meas tran line1t7 when v(t7)=$&half fall=1 td=$&line1t6
meas tran line1t8 when v(t8)=$&half fall=1 td=$&line1t7
meas tran line1t9 when v(t9)=$&half fall=1 td=$&line1t8
meas tran line1t10 when v(t10)=$&half fall=1 td=$&line1t9
meas tran line1t11 when v(t11)=$&half fall=1 td=$&line1t10
meas tran line1t12 when v(t12)=$&half fall=1 td=$&line1t11
meas tran line1t13 when v(t13)=$&half fall=1 td=$&line1t12
meas tran line1t14 when v(t14)=$&half fall=1 td=$&line1t13
meas tran line2t0 when v(t0)=$&half rise=1 td=294n
meas tran line2t1 when v(t1)=$&half rise=1 td=$&line2t0
meas tran line2t2 when v(t2)=$&half rise=1 td=$&line2t1
meas tran line2t3 when v(t3)=$&half rise=1 td=$&line2t2
meas tran line2t4 when v(t4)=$&half rise=1 td=$&line2t3
meas tran line2t5 when v(t5)=$&half rise=1 td=$&line2t4
meas tran line2t6 when v(t6)=$&half rise=1 td=$&line2t5
meas tran line2t7 when v(t7)=$&half rise=1 td=$&line2t6
meas tran line2t8 when v(t8)=$&half rise=1 td=$&line2t7
meas tran line2t9 when v(t9)=$&half rise=1 td=$&line2t8
meas tran line2t10 when v(t10)=$&half rise=1 td=$&line2t9
meas tran line2t11 when v(t11)=$&half rise=1 td=$&line2t10
meas tran line2t12 when v(t12)=$&half rise=1 td=$&line2t11
meas tran line2t13 when v(t13)=$&half rise=1 td=$&line2t12
meas tran line2t14 when v(t14)=$&half rise=1 td=$&line2t13
meas tran line3t0 when v(t0)=$&half fall=1 td=297n
meas tran line3t1 when v(t1)=$&half fall=1 td=$&line3t0
meas tran line3t2 when v(t2)=$&half fall=1 td=$&line3t1
meas tran line3t3 when v(t3)=$&half fall=1 td=$&line3t2
meas tran line3t4 when v(t4)=$&half fall=1 td=$&line3t3
meas tran line3t5 when v(t5)=$&half fall=1 td=$&line3t4
meas tran line3t6 when v(t6)=$&half fall=1 td=$&line3t5
meas tran line3t7 when v(t7)=$&half fall=1 td=$&line3t6
meas tran line3t8 when v(t8)=$&half fall=1 td=$&line3t7
meas tran line3t9 when v(t9)=$&half fall=1 td=$&line3t8
meas tran line3t10 when v(t10)=$&half fall=1 td=$&line3t9
meas tran line3t11 when v(t11)=$&half fall=1 td=$&line3t10
meas tran line3t12 when v(t12)=$&half fall=1 td=$&line3t11
meas tran line3t13 when v(t13)=$&half fall=1 td=$&line3t12
meas tran line3t14 when v(t14)=$&half fall=1 td=$&line3t13
let step1 = (line0t1 - line0t0 + line1t1 - line1t0 + line2t1 - line2t0 + line3t1 - line3t0)/4/1p
let step2 = (line0t2 - line0t1 + line1t2 - line1t1 + line2t2 - line2t1 + line3t2 - line3t1)/4/1p
let step3 = (line0t3 - line0t2 + line1t3 - line1t2 + line2t3 - line2t2 + line3t3 - line3t2)/4/1p
let step4 = (line0t4 - line0t3 + line1t4 - line1t3 + line2t4 - line2t3 + line3t4 - line3t3)/4/1p
let step5 = (line0t5 - line0t4 + line1t5 - line1t4 + line2t5 - line2t4 + line3t5 - line3t4)/4/1p
let step6 = (line0t6 - line0t5 + line1t6 - line1t5 + line2t6 - line2t5 + line3t6 - line3t5)/4/1p
let step7 = (line0t7 - line0t6 + line1t7 - line1t6 + line2t7 - line2t6 + line3t7 - line3t6)/4/1p
let step8 = (line0t8 - line0t7 + line1t8 - line1t7 + line2t8 - line2t7 + line3t8 - line3t7)/4/1p
let step9 = (line0t9 - line0t8 + line1t9 - line1t8 + line2t9 - line2t8 + line3t9 - line3t8)/4/1p
let step10 = (line0t10 - line0t9 + line1t10 - line1t9 + line2t10 - line2t9 + line3t10 - line3t9)/4/1p
let step11 = (line0t11 - line0t10 + line1t11 - line1t10 + line2t11 - line2t10 + line3t11 - line3t10)/4/1p
let step12 = (line0t12 - line0t11 + line1t12 - line1t11 + line2t12 - line2t11 + line3t12 - line3t11)/4/1p
let step13 = (line0t13 - line0t12 + line1t13 - line1t12 + line2t13 - line2t12 + line3t13 - line3t12)/4/1p
let step14 = (line0t14 - line0t13 + line1t14 - line1t13 + line2t14 - line2t13 + line3t14 - line3t13)/4/1p
let steps = vector(14)
let steps[0] = step1
let steps[1] = step2
let steps[2] = step3
let steps[3] = step4
let steps[4] = step5
let steps[5] = step6
let steps[6] = step7
let steps[7] = step8
let steps[8] = step9
let steps[9] = step10
let steps[10] = step11
let steps[11] = step12
let steps[12] = step13
let steps[13] = step14
let step_min_ps = vecmin(steps)
let step_max_ps = vecmax(steps)
print step_min_ps step_max_ps
.endc
.end
