data slicer offset on a slow ramp against VREF at code 32
.include @HEADER@
.include @CELLS@
.include @LEVELS@

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* VREF
* The ladder at code 32 with the eight bits' filters of a byte lane.
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xladder c5 c4 c3 c2 c1 c0 vtap vdd vss fradq_vref
cwtap vtap vss 10f $ wire estimate
xfilter vtap ref vdd vss vreffilt
xfilter1 vtap ref1 vdd vss vreffilt
xfilter2 vtap ref2 vdd vss vreffilt
xfilter3 vtap ref3 vdd vss vreffilt
xfilter4 vtap ref4 vdd vss vreffilt
xfilter5 vtap ref5 vdd vss vreffilt
xfilter6 vtap ref6 vdd vss vreffilt
xfilter7 vtap ref7 vdd vss vreffilt

* PAD
* The termination is held off so that the pad follows the source, and its devices load the pad.
vodt odt 0 0
xesd pad vdd vss padesd
xterm pad odt vdd vss rterm
cwpad pad vss 8f $ wire estimate

* INPUT
* The ramp is centred on code 32's VREF and sweeps 25 mV either side, up and then down,
* at 1 mV a clock cycle.
vcentre centre 0 @CENTRE@
vramp ramp 0 pwl(0 -25m 4n -25m 54n 25m 58n 25m 108n -25m)
bsrc src 0 v = v(centre) + v(ramp)
rsrc src pad 40

* CLOCKS
* The edge sampler shares the pad and the filtered VREF, half a UI before the data sampler.
vck ckd 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rck ckd clk 200
veck ecks 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)
reck ecks eclk 200

* SAMPLERS AND NEXT STAGES
xdata pad ref clk q qb vdd vss sampler
xedge pad ref eclk qe qeb vdd vss sampler
vrst rst 0 0
xcapture q clk rst qd qdb vdd vss dffr
xqbload qb qbl vdd vss inv1
xretime qe clk rst qed qedb vdd vss dffr
xqebload qeb qebl vdd vss inv1

* TERMINATION ALONE
* Held at a read low of 0.4 VDD, where the 40 ohm memory driver pulls against it.
vpt40 pt40 0 {0.4*vdd}
xterm40 pt40 vdd vdd vss rterm



.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TERMINATION
op
let termination_ohm = 0.6 * v(vdd) / abs(i(vpt40))
print termination_ohm

* OFFSET RAMP
save pad ref clk q
tran 10p 110n 0 20p
wrdata slicer_ramp.txt pad ref clk q
rusage all
.endc
.end
