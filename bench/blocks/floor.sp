VCTRL floor: the pump forced slow at the lowest code from the lock point
.include @HEADER@
.include @CELLS@

* SUPPLY
vsupply vdd 0 {vdd}

* LOOP FILTER NODE
* The pump, filter, bias and start-up switch of the DLL, with force_slow high and the detector
* reading early, so only the code 1 sink runs.
xpump pd force c3 c2 c1 c0 vctrl vdd 0 dllcp
xfilter vctrl 0 dllcap
xbias vctrl vbp vdd 0 dllbias
xstart rst vctrl vdd 0 dllstart
cwvc vctrl 0 20f $ wire estimate
cwvb vbp 0 20f $ wire estimate
vrst rst 0 0
vpd pd_src 0 {vdd}
rpd pd_src pd 200
vforce force_src 0 {vdd}
rforce force_src force 200
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 {vdd}

.ic v(vctrl)=@VCTRL@
* No bypass here: with it this quiet node drifted up by 0.4 mV/ns at tt while the pump sank
* 3.4 uA at DC.
.tran 50p 150n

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
