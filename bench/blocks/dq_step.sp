DQ steps through the written ladder into the slice pad with its receive blocks and the idle driver
.include @HEADER@
.include @CELLS@
.include @LEVELS@
.include @CHANNEL@

* SUPPLIES
vrx vddrx 0 {vdd}
vq vddq 0 {vdd}

* SLICE PAD
* ESD, termination on, both VREFs at code 32, both samplers with their clocks held low, and the
* idle driver's legs, as the read deck loads the pad.
vodt odt 0 {vdd}
vc5 vr5 0 {vdd}
vc4 vr4 0 0
vc3 vr3 0 0
vc2 vr2 0 0
vc1 vr1 0 0
vc0 vr0 0 0
rsck_d sck_d 0 200
rsck_e sck_e 0 200
xdq dq odt vr5 vr4 vr3 vr2 vr1 vr0 vr5 vr4 vr3 vr2 vr1 vr0 sck_d sck_e q_d q_e vddrx vddq 0 fradq_dq
xdrv dq vddq 0 fradq_idle_drv
xload_d q_d load_d vddrx 0 inv1
xload_e q_e load_e vddrx 0 inv1

* CHANNEL
xchan agg_a dq agg_b agg_a_far dq_far agg_b_far 0 chan3

* NEIGHBOUR SLICES
* Each neighbour's pad is loaded as the slice pad is, termination on.
xpad_a agg_a odt vddq 0 fradq_pad_load
xpad_b agg_b odt vddq 0 fradq_pad_load

* MEMORY END
* 40 ohm drivers with 80 ps edges and 200 fF of pad. The stepping driver is a DC source in
* series with a PWL that starts at zero, so the operating point can be taken at either level.
c_dq_far dq_far 0 200f
c_a_far agg_a_far 0 200f
c_b_far agg_b_far 0 200f
r_dq_far dq_far src_dq 40
r_a_far agg_a_far src_a 40
r_b_far agg_b_far src_b 40
v_step step_mid 0 dc {vdd}
v_wave @STEPPED@ step_mid @WAVE@
@STILL@

* At ff_cold KLU fails every stepping method on the operating points, because the node between
* each idle leg's poly body and its off switch floats but for leakage; a 1 Tohm shunt on every node
* (under 2 pA) lets dynamic gmin stepping converge.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dq
op
let high = v(dq)
print high
alter v_step dc = 0
op
let low = v(dq)
print low
alter v_step dc = @VDD@
tran 5p @STOP@ 0 10p
rusage all
wrdata @WAVES@ dq
.endc
.end
