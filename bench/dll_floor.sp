dll floor: the master DLL forced slow at the lowest code from its lock point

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

* FORCED-SLOW STATE
* The sequencer holds force_slow with code 1, as after an overshoot of the forced-slow phase.
vreset rst 0 0
vforce force_slow 0 {vdd}
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 {vdd}

* VCTRL starts at the level that the start-up deck settled to.
.ic v(vctrl)=@VCTRL@

.option bypass=1 trtol=1
.tran 50p 150n

.control
set num_threads=1
save v(vdd) v(vctrl) v(pd3) v(xdll.tap0) v(xdll.tap1) v(xdll.tap2) v(xdll.tap3) v(xdll.tap4) v(xdll.tap5) v(xdll.tap6) v(xdll.tap7) v(xdll.tap8)
run
let half = v(vdd)[0]/2

* FLOOR
meas tran vctrl_floor avg v(vctrl) from=140n to=150n
meas tran vctrlearlier avg v(vctrl) from=130n to=140n
let floor_drift_mv = abs(vctrl_floor - vctrlearlier)/1m
echo figure vctrl_floor $&vctrl_floor
echo figure floor_drift_mv $&floor_drift_mv

* MASTER LINE AT THE FLOOR
* Each tap is taken after the previous one, so a line longer than one period is measured whole.
meas tran floor0t0 when v(xdll.tap0)=$&half rise=1 td=140n
meas tran floor0t1 when v(xdll.tap1)=$&half rise=1 td=$&floor0t0
meas tran floor0t2 when v(xdll.tap2)=$&half rise=1 td=$&floor0t1
meas tran floor0t3 when v(xdll.tap3)=$&half rise=1 td=$&floor0t2
meas tran floor0t4 when v(xdll.tap4)=$&half rise=1 td=$&floor0t3
meas tran floor0t5 when v(xdll.tap5)=$&half rise=1 td=$&floor0t4
meas tran floor0t6 when v(xdll.tap6)=$&half rise=1 td=$&floor0t5
meas tran floor0t7 when v(xdll.tap7)=$&half rise=1 td=$&floor0t6
meas tran floor0t8 when v(xdll.tap8)=$&half rise=1 td=$&floor0t7
meas tran floor1t0 when v(xdll.tap0)=$&half fall=1 td=143n
meas tran floor1t1 when v(xdll.tap1)=$&half fall=1 td=$&floor1t0
meas tran floor1t2 when v(xdll.tap2)=$&half fall=1 td=$&floor1t1
meas tran floor1t3 when v(xdll.tap3)=$&half fall=1 td=$&floor1t2
meas tran floor1t4 when v(xdll.tap4)=$&half fall=1 td=$&floor1t3
meas tran floor1t5 when v(xdll.tap5)=$&half fall=1 td=$&floor1t4
meas tran floor1t6 when v(xdll.tap6)=$&half fall=1 td=$&floor1t5
meas tran floor1t7 when v(xdll.tap7)=$&half fall=1 td=$&floor1t6
meas tran floor1t8 when v(xdll.tap8)=$&half fall=1 td=$&floor1t7
let d8_floor_ps = (floor0t8 - floor0t0 + floor1t8 - floor1t0)/2/1p
echo figure d8_floor_ps $&d8_floor_ps

* DETECTOR 3 AT THE FLOOR
* pd3 reads high for a line longer than 4/3 UI, so at tt and ss_hot it shows the logic a loop held at the floor.
meas tran pd3floor avg v(pd3) from=140n to=150n
let pd3_floor = pd3floor/v(vdd)[0]
echo figure pd3_floor $&pd3_floor
rusage all
.endc
.end
