dll steps: one slaved line beside the master DLL in tracking

.include @HEADER@
.include @CELLS@
.include @DLL@
.include @LINE15@

* SUPPLY AND CLOCKS
* Both clocks stand in for the receiver output (40 ps edges through 100 ohm).
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock clocksrc ckin 100
vlineclock lineclocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rlineclock lineclocksrc lineck 100

* MASTER DLL
xdll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd 0 dll
Cwpd3 pd3 0 5f $ wire estimate

* SLAVED LINE AND ITS TAP MUX LOADS
* Each tap drives the load of a data and an edge tap gate, disabled (tap load note).
xline lineck vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 line15
xgatedata0 t0 vdd 0 tapload
xgateedge0 t0 vdd 0 tapload
xgatedata1 t1 vdd 0 tapload
xgateedge1 t1 vdd 0 tapload
xgatedata2 t2 vdd 0 tapload
xgateedge2 t2 vdd 0 tapload
xgatedata3 t3 vdd 0 tapload
xgateedge3 t3 vdd 0 tapload
xgatedata4 t4 vdd 0 tapload
xgateedge4 t4 vdd 0 tapload
xgatedata5 t5 vdd 0 tapload
xgateedge5 t5 vdd 0 tapload
xgatedata6 t6 vdd 0 tapload
xgateedge6 t6 vdd 0 tapload
xgatedata7 t7 vdd 0 tapload
xgateedge7 t7 vdd 0 tapload
xgatedata8 t8 vdd 0 tapload
xgateedge8 t8 vdd 0 tapload
xgatedata9 t9 vdd 0 tapload
xgateedge9 t9 vdd 0 tapload
xgatedata10 t10 vdd 0 tapload
xgateedge10 t10 vdd 0 tapload
xgatedata11 t11 vdd 0 tapload
xgateedge11 t11 vdd 0 tapload
xgatedata12 t12 vdd 0 tapload
xgateedge12 t12 vdd 0 tapload
xgatedata13 t13 vdd 0 tapload
xgateedge13 t13 vdd 0 tapload
xgatedata14 t14 vdd 0 tapload
xgateedge14 t14 vdd 0 tapload

* TRACKING STATE
* The sequencer has released reset and holds the tracking code (1). force_slow is low, or held
* high to keep VCTRL at its floor.
vreset rst 0 0
vforce force_slow 0 @FORCE@
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 {vdd}

* VCTRL starts at the level that the start-up or the floor deck settled to.
.ic v(vctrl)=@VCTRL@

* The XSPICE sequencer of the start-up deck makes ngspice cut trtol to 1. This deck has no
* XSPICE part, so it sets the same value to keep the time step, and the tap edges, as fine.
.option bypass=1 trtol=1
.tran 50p @TSTOP@

.control
set num_threads=1
save v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
run
let half = v(vdd)[0]/2

* SLAVED LINE STEPS
meas tran line0t0 when v(t0)=$&half rise=1 td=12n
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
meas tran line1t0 when v(t0)=$&half fall=1 td=15n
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
meas tran line2t0 when v(t0)=$&half rise=1 td=18n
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
meas tran line3t0 when v(t0)=$&half fall=1 td=21n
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
* Each step is printed alone, so a step whose crossings were not found gives no figure.
echo figure step1_ps $&step1
echo figure step2_ps $&step2
echo figure step3_ps $&step3
echo figure step4_ps $&step4
echo figure step5_ps $&step5
echo figure step6_ps $&step6
echo figure step7_ps $&step7
echo figure step8_ps $&step8
echo figure step9_ps $&step9
echo figure step10_ps $&step10
echo figure step11_ps $&step11
echo figure step12_ps $&step12
echo figure step13_ps $&step13
echo figure step14_ps $&step14

* CLOCK AT THE LAST TAP
* A line near its slow end loses pulses before it stops, so tap 14 must give at least 11 rising
* edges in the 12 ns window.
let lastedge = 0
meas tran lastedge when v(t14)=$&half rise=11 td=12n
let line_passes = lastedge gt 0
echo figure line_passes $&line_passes
rusage all
.endc
.end
