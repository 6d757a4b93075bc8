fradq lane VREF ladder and driver impedance against their codes
@INCLUDES@

* SUPPLIES
vrx vddrx 0 {vdd}
vq vddq 0 {vdd}

* VREF LADDER
xladder c5 c4 c3 c2 c1 c0 vref vddrx 0 fradq_vref
xfilter vref vref_b vddrx 0 vreffilt
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* PULL-DOWN, PAD HELD AT 0.4 VDD
xdown din_low oe_on p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad_down vddq 0 drv
vpad_down pad_down 0 {0.4*vdd}
* PULL-UP, PAD HELD AT 0.6 VDD
xup din_high oe_on p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad_up vddq 0 drv
vpad_up pad_up 0 {0.6*vdd}
vdin_low din_low 0 0
vdin_high din_high 0 {vdd}
voe oe_on 0 {vdd}
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vu5 u5 0 0
vu4 u4 0 0
vu3 u3 0 0
vu2 u2 0 0
vu1 u1 0 0
vu0 u0 0 0

.control
set num_threads=1
@SWEEP@
.endc
.end
