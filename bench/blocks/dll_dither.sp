DLL dither: the master DLL's closed loop at the acquisition code, from the lock point
.include @HEADER@
.include @CELLS@
.include @LEVELS@

* SUPPLY AND CLOCK
* The clock stands in for the receiver output (40 ps edges through 100 ohm), as in the start-up run.
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rclock clocksrc ckin 100

* MASTER DLL
* Out of reset, not forced slow, at code 15 (cp_acquire at reset): the loop as the logic closes it.
xdll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd 0 dll
Cwpd3 pd3 0 5f $ wire estimate
vrst rst 0 0
vforce force_slow 0 0
vc3 c3 0 {vdd}
vc2 c2 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}

* VCTRL starts @OFFSET_MV@ mV above the start-up run's lock point, on the fast side that the loop
* comes from after the forced-slow phase, so the dither is the one reached by slewing in.
.ic v(vctrl)=@VCTRL@
* trtol=1 as the start-up run has it: ngspice sets it there because that deck holds XSPICE parts.
.option trtol=1 bypass=1
.tran 50p @TSTOP@n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd
run
rusage all
wrdata dither.txt pd
.endc
.end
