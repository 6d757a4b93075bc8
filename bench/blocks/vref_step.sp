VREF one-code step through the ladder and a bit's filter
.include @HEADER@
.include @CELLS@

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* LADDER AND FILTERS
* The eight bits' filters of a byte lane load the ladder, which steps from code 31 to 32 at 2 ns.
vc5 c5 0 pwl(0 0 2n 0 2.04n {vdd})
vc4 c4 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc3 c3 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc2 c2 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc1 c1 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc0 c0 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
xladder c5 c4 c3 c2 c1 c0 vtap vdd vss vrefladder
cwtap vtap vss 10f $ wire estimate
xfilter vtap ref vdd vss vreffilt
xfilter1 vtap ref1 vdd vss vreffilt
xfilter2 vtap ref2 vdd vss vreffilt
xfilter3 vtap ref3 vdd vss vreffilt
xfilter4 vtap ref4 vdd vss vreffilt
xfilter5 vtap ref5 vdd vss vreffilt
xfilter6 vtap ref6 vdd vss vreffilt
xfilter7 vtap ref7 vdd vss vreffilt

* The sampler's gate loads the filter output.
vck ck 0 0
xdata vss ref ck q qb vdd vss sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref
tran 20p @STOP@ 0 200p
wrdata vref_step.txt ref
rusage all
.endc
.end
