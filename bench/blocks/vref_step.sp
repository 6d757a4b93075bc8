VREF one-code step through the ladder and a bit's filter
.include @HEADER@
.include @CELLS@
.include @LEVELS@

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* LADDER AND FILTERS
* The eight bits' filters of a byte lane load the data decoder, which steps from code 31 to 32 at
* 2 ns. The edge decoder holds code 0 with the eight bits' edge filters. Edge filters at or near the
* step's codes supply part of its charge, so code 0, far from the step, gives the slowest step of
* the codes tried (edge VREF note).
vc5 c5 0 pwl(0 0 2n 0 2.04n {vdd})
vc4 c4 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc3 c3 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc2 c2 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc1 c1 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vc0 c0 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
ve5 e5 0 0
ve4 e4 0 0
ve3 e3 0 0
ve2 e2 0 0
ve1 e1 0 0
ve0 e0 0 0
xladder c5 c4 c3 c2 c1 c0 e5 e4 e3 e2 e1 e0 vtap vtap_e vdd vss fradq_vref_pair
cwtap vtap vss 10f $ wire estimate
cwtap_e vtap_e vss 10f $ wire estimate
xfilter vtap ref vdd vss vreffilt
xfilter1 vtap ref1 vdd vss vreffilt
xfilter2 vtap ref2 vdd vss vreffilt
xfilter3 vtap ref3 vdd vss vreffilt
xfilter4 vtap ref4 vdd vss vreffilt
xfilter5 vtap ref5 vdd vss vreffilt
xfilter6 vtap ref6 vdd vss vreffilt
xfilter7 vtap ref7 vdd vss vreffilt
xfilter_e0 vtap_e ref_e0 vdd vss vreffilt
xfilter_e1 vtap_e ref_e1 vdd vss vreffilt
xfilter_e2 vtap_e ref_e2 vdd vss vreffilt
xfilter_e3 vtap_e ref_e3 vdd vss vreffilt
xfilter_e4 vtap_e ref_e4 vdd vss vreffilt
xfilter_e5 vtap_e ref_e5 vdd vss vreffilt
xfilter_e6 vtap_e ref_e6 vdd vss vreffilt
xfilter_e7 vtap_e ref_e7 vdd vss vreffilt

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
