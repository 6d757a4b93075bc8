slice pad and neighbour pad capacitance at 500 MHz with the termination on
.include @HEADER@
.include @CELLS@
.include @LEVELS@

* SUPPLIES
vrx vddrx 0 {vdd}
vq vddq 0 {vdd}

* SLICE PAD
* Loaded as in the step runs of the ladder: ESD, termination on, both VREFs at code 32, both samplers
* with their clocks held low, and the idle driver's legs.
vodt odt 0 {vdd}
vc5 vr5 0 {vdd}
vc4 vr4 0 0
vc3 vr3 0 0
vc2 vr2 0 0
vc1 vr1 0 0
vc0 vr0 0 0
rsck_d sck_d 0 200
rsck_e sck_e 0 200
xdq pad odt vr5 vr4 vr3 vr2 vr1 vr0 vr5 vr4 vr3 vr2 vr1 vr0 sck_d sck_e q_d q_e vddrx vddq 0 fradq_dq
xdrv pad vddq 0 fradq_idle_drv
xload_d q_d load_d vddrx 0 inv1
xload_e q_e load_e vddrx 0 inv1

* NEIGHBOUR PAD
xneighbour npad odt vddq 0 fradq_pad_load

* SOURCE
* Each pad is held through 40 ohm from code 32's VREF level, as the slicer bench holds its pad,
* which puts it near the middle of the read swing.
vcentre centre 0 dc {0.7024*vdd} ac 1
rsrc centre pad 40
rsrc_n centre npad 40

* The idle legs' inner nodes float but for leakage, as in the step runs.
.option rshunt=1e12

.control
set num_threads=1
ac lin 1 500meg 500meg
let pin_cap_ff = imag((v(centre) - v(pad)) / 40 / v(pad)) / (2 * pi * 500e6) * 1e15
let neighbour_cap_ff = imag((v(centre) - v(npad)) / 40 / v(npad)) / (2 * pi * 500e6) * 1e15
print pin_cap_ff neighbour_cap_ff
rusage all
.endc
.end
