VCTRL floor: the master DLL forced slow at the lowest code from the lock point
.include @HEADER@
.include @CELLS@
.include @LEVELS@

* SUPPLY AND CLOCK
* The clock stands in for the receiver output (40 ps edges through 100 ohm), as in the start-up run.
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock clocksrc ckin 100

* MASTER DLL
* Out of reset and forced slow at code 1, as after an overshoot of the forced-slow phase. The
* pump sinks until the slow detector sees a line longer than about 1.35 UI and then sources, so
* VCTRL dithers about the floor.
xdll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd 0 dll
Cwpd3 pd3 0 5f $ wire estimate
vrst rst 0 0
vforce force_slow 0 {vdd}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 {vdd}

.ic v(vctrl)=@VCTRL@
.option trtol=1 bypass=1
.tran 50p 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vctrl
run
rusage all
wrdata floor.txt vctrl
.endc
.end
