sixteen sampler mismatch draws on a ramp against VREF at code 32
* ngspice keeps the first seed it is given, so the deck's own seed comes ahead of the header's.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=1
.include @CELLS@
.include @LEVELS@

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* VREF
* Both decoders at code 32 feed the eight bits' data and edge filters of a byte lane.
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xladder c5 c4 c3 c2 c1 c0 c5 c4 c3 c2 c1 c0 vtap vtap_e vdd vss fradq_vref_pair
cwtap vtap vss 10f $ wire estimate
cwtap_e vtap_e vss 10f $ wire estimate

* INPUT
* One ramp about code 32's VREF reaches every bit's pad through its own 40 ohm, up and then down.
* The terminations are held off so that the pads follow the source.
vcentre centre 0 @CENTRE@
vramp ramp 0 @RAMP@
bsrc src 0 v = v(centre) + v(ramp)
vodt odt 0 0

* CLOCKS AND NEXT STAGES
* Each sampler takes its clock through 200 ohm, the edge samplers half a UI after the data samplers.
* Each q drives the first flop of its deserialiser and qb is left open, as in the lane.
vck ckd 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
veck ecks 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)

* BIT 0
xfilter0 vtap ref0 vdd vss vreffilt
xfilter_e0 vtap_e ref_e0 vdd vss vreffilt
xesd0 pad0 vdd vss padesd
xterm0 pad0 odt vdd vss rterm
cwpad0 pad0 vss 8f $ wire estimate
rsrc0 src pad0 40
rck0 ckd clk0 200
reck0 ecks eclk0 200
xdata0 pad0 ref0 clk0 q0 qb0 vdd vss sampler
xedge0 pad0 ref_e0 eclk0 qe0 qeb0 vdd vss sampler
xshift0 q0 clk0 qd0 vdd vss dffq
xretime0 qe0 clk0 qed0 vdd vss dffq

* BIT 1
xfilter1 vtap ref1 vdd vss vreffilt
xfilter_e1 vtap_e ref_e1 vdd vss vreffilt
xesd1 pad1 vdd vss padesd
xterm1 pad1 odt vdd vss rterm
cwpad1 pad1 vss 8f $ wire estimate
rsrc1 src pad1 40
rck1 ckd clk1 200
reck1 ecks eclk1 200
xdata1 pad1 ref1 clk1 q1 qb1 vdd vss sampler
xedge1 pad1 ref_e1 eclk1 qe1 qeb1 vdd vss sampler
xshift1 q1 clk1 qd1 vdd vss dffq
xretime1 qe1 clk1 qed1 vdd vss dffq

* BIT 2
xfilter2 vtap ref2 vdd vss vreffilt
xfilter_e2 vtap_e ref_e2 vdd vss vreffilt
xesd2 pad2 vdd vss padesd
xterm2 pad2 odt vdd vss rterm
cwpad2 pad2 vss 8f $ wire estimate
rsrc2 src pad2 40
rck2 ckd clk2 200
reck2 ecks eclk2 200
xdata2 pad2 ref2 clk2 q2 qb2 vdd vss sampler
xedge2 pad2 ref_e2 eclk2 qe2 qeb2 vdd vss sampler
xshift2 q2 clk2 qd2 vdd vss dffq
xretime2 qe2 clk2 qed2 vdd vss dffq

* BIT 3
xfilter3 vtap ref3 vdd vss vreffilt
xfilter_e3 vtap_e ref_e3 vdd vss vreffilt
xesd3 pad3 vdd vss padesd
xterm3 pad3 odt vdd vss rterm
cwpad3 pad3 vss 8f $ wire estimate
rsrc3 src pad3 40
rck3 ckd clk3 200
reck3 ecks eclk3 200
xdata3 pad3 ref3 clk3 q3 qb3 vdd vss sampler
xedge3 pad3 ref_e3 eclk3 qe3 qeb3 vdd vss sampler
xshift3 q3 clk3 qd3 vdd vss dffq
xretime3 qe3 clk3 qed3 vdd vss dffq

* BIT 4
xfilter4 vtap ref4 vdd vss vreffilt
xfilter_e4 vtap_e ref_e4 vdd vss vreffilt
xesd4 pad4 vdd vss padesd
xterm4 pad4 odt vdd vss rterm
cwpad4 pad4 vss 8f $ wire estimate
rsrc4 src pad4 40
rck4 ckd clk4 200
reck4 ecks eclk4 200
xdata4 pad4 ref4 clk4 q4 qb4 vdd vss sampler
xedge4 pad4 ref_e4 eclk4 qe4 qeb4 vdd vss sampler
xshift4 q4 clk4 qd4 vdd vss dffq
xretime4 qe4 clk4 qed4 vdd vss dffq

* BIT 5
xfilter5 vtap ref5 vdd vss vreffilt
xfilter_e5 vtap_e ref_e5 vdd vss vreffilt
xesd5 pad5 vdd vss padesd
xterm5 pad5 odt vdd vss rterm
cwpad5 pad5 vss 8f $ wire estimate
rsrc5 src pad5 40
rck5 ckd clk5 200
reck5 ecks eclk5 200
xdata5 pad5 ref5 clk5 q5 qb5 vdd vss sampler
xedge5 pad5 ref_e5 eclk5 qe5 qeb5 vdd vss sampler
xshift5 q5 clk5 qd5 vdd vss dffq
xretime5 qe5 clk5 qed5 vdd vss dffq

* BIT 6
xfilter6 vtap ref6 vdd vss vreffilt
xfilter_e6 vtap_e ref_e6 vdd vss vreffilt
xesd6 pad6 vdd vss padesd
xterm6 pad6 odt vdd vss rterm
cwpad6 pad6 vss 8f $ wire estimate
rsrc6 src pad6 40
rck6 ckd clk6 200
reck6 ecks eclk6 200
xdata6 pad6 ref6 clk6 q6 qb6 vdd vss sampler
xedge6 pad6 ref_e6 eclk6 qe6 qeb6 vdd vss sampler
xshift6 q6 clk6 qd6 vdd vss dffq
xretime6 qe6 clk6 qed6 vdd vss dffq

* BIT 7
xfilter7 vtap ref7 vdd vss vreffilt
xfilter_e7 vtap_e ref_e7 vdd vss vreffilt
xesd7 pad7 vdd vss padesd
xterm7 pad7 odt vdd vss rterm
cwpad7 pad7 vss 8f $ wire estimate
rsrc7 src pad7 40
rck7 ckd clk7 200
reck7 ecks eclk7 200
xdata7 pad7 ref7 clk7 q7 qb7 vdd vss sampler
xedge7 pad7 ref_e7 eclk7 qe7 qeb7 vdd vss sampler
xshift7 q7 clk7 qd7 vdd vss dffq
xretime7 qe7 clk7 qed7 vdd vss dffq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pad0 ref0 ref_e0 clk0 eclk0 q0 qe0 pad1 ref1 ref_e1 clk1 eclk1 q1 qe1 pad2 ref2 ref_e2 clk2 eclk2 q2 qe2 pad3 ref3 ref_e3 clk3 eclk3 q3 qe3 pad4 ref4 ref_e4 clk4 eclk4 q4 qe4 pad5 ref5 ref_e5 clk5 eclk5 q5 qe5 pad6 ref6 ref_e6 clk6 eclk6 q6 qe6 pad7 ref7 ref_e7 clk7 eclk7 q7 qe7
tran 10p @STOP@ 0 20p
wrdata sampler_offsets.txt pad0 ref0 ref_e0 clk0 eclk0 q0 qe0 pad1 ref1 ref_e1 clk1 eclk1 q1 qe1 pad2 ref2 ref_e2 clk2 eclk2 q2 qe2 pad3 ref3 ref_e3 clk3 eclk3 q3 qe3 pad4 ref4 ref_e4 clk4 eclk4 q4 qe4 pad5 ref5 ref_e5 clk5 eclk5 q5 qe5 pad6 ref6 ref_e6 clk6 eclk6 q6 qe6 pad7 ref7 ref_e7 clk7 eclk7 q7 qe7
rusage all
.endc
.end
