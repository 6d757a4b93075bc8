charge pump current per code with VCTRL held
.include @HEADER@
.include @CELLS@

* SUPPLY
vsupply vdd 0 {vdd}

* PUMP
* VCTRL is held by a source whose current is the pump's output. The detector and force_slow
* inputs come from sources through 200 ohm, as from the logic, and the slow detector reads low,
* as it does for any line shorter than the floor.
vhold vctrl 0 @VCTRL@
xpump pd 0 force c3 c2 c1 c0 vctrl vdd 0 dllcp
vpd pd_src 0 0
rpd pd_src pd 200
vforce force_src 0 0
rforce force_src force 200
vc3 c3_src 0 0
rc3 c3_src c3 200
vc2 c2_src 0 0
rc2 c2_src c2 200
vc1 c1_src 0 0
rc1 c1_src c1 200
vc0 c0_src 0 0
rc0 c0_src c0 200

.control
set num_threads=1
@SWEEP@
rusage all
.endc
.end
