* SERIALISER
* The load is taken from the rising edge of ck250 as seen by three flops on ck1g, so each
* word is loaded on the third ck1g edge after the edge that raised ck250.
* The edge flops come out of reset set, so a ck250 that is already high at release cannot
* fake a rising edge and load a word at the wrong phase.
.subckt ser4 ck1g ck250 d0 d1 d2 d3 rst out vdd vss

* load pulse
Xphase1 ck250 ck1g rst phase1 phase1_b vdd vss dffs
Xphase2 phase1 ck1g rst phase2 phase2_b vdd vss dffs
Xphase3 phase2 ck1g rst phase3 phase3_b vdd vss dffs
Xload phase2_b phase3 load vdd vss nor2

* shift register, d0 leaves first
Xpick3 vss d3 load next3 vdd vss mux2
Xbit3 next3 ck1g rst bit3 bit3_b vdd vss dffr
Xpick2 bit3 d2 load next2 vdd vss mux2
Xbit2 next2 ck1g rst bit2 bit2_b vdd vss dffr
Xpick1 bit2 d1 load next1 vdd vss mux2
Xbit1 next1 ck1g rst bit1 bit1_b vdd vss dffr
Xpick0 bit1 d0 load next0 vdd vss mux2
Xbit0 next0 ck1g rst out bit0_b vdd vss dffr

Cw_ck1g ck1g vss 10f $ wire estimate
Cw_load load vss 4f $ wire estimate
.ends

* DRIVER
* oe low turns every leg off and leaves the pad to the far-end termination.
.subckt drv din oe p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad vdd vss

* data and enable
Xoe_inv oe oe_b vdd vss inv1
Xlow_nor din oe_b low vdd vss nor2
Xlow_inv low low_b vdd vss inv4
Xhigh_nand din oe high_b vdd vss nand2
Xhigh_inv high_b high vdd vss inv4
Cw_low low_b vss 10f $ wire estimate
Cw_high high vss 10f $ wire estimate

* pull-down segments
Xp5_inv p5 p5_b vdd vss inv1
Xp4_inv p4 p4_b vdd vss inv1
Xp3_inv p3 p3_b vdd vss inv1
Xp2_inv p2 p2_b vdd vss inv1
Xp1_inv p1 p1_b vdd vss inv1
Xp0_inv p0 p0_b vdd vss inv1
Xpd5_gate low_b p5_b pd5 vdd vss nor2
Xpd4_gate low_b p4_b pd4 vdd vss nor2
Xpd3_gate low_b p3_b pd3 vdd vss nor2
Xpd2_gate low_b p2_b pd2 vdd vss nor2
Xpd1_gate low_b p1_b pd1 vdd vss nor2
Xpd0_gate low_b p0_b pd0 vdd vss nor2
Xpd5_drv pd5 on5 vdd vss predrv
Xpd4_drv pd4 on4 vdd vss predrv
Xpd3_drv pd3 on3 vdd vss predrv
Xpd2_drv pd2 on2 vdd vss predrv
Xpd1_drv pd1 on1 vdd vss predrv
Xpd0_drv pd0 on0 vdd vss predrv
Cw_on5 on5 vss 10f $ wire estimate
Cw_on4 on4 vss 6f $ wire estimate
Cw_on3 on3 vss 4f $ wire estimate
Cw_on2 on2 vss 3f $ wire estimate
Cw_on1 on1 vss 3f $ wire estimate
Cw_on0 on0 vss 3f $ wire estimate
Xlegs_pd on5 on4 on3 on2 on1 on0 pad vdd vss drvpd

* pull-up segments
Xpu5_gate high u5 pu5 vdd vss nand2
Xpu4_gate high u4 pu4 vdd vss nand2
Xpu3_gate high u3 pu3 vdd vss nand2
Xpu2_gate high u2 pu2 vdd vss nand2
Xpu1_gate high u1 pu1 vdd vss nand2
Xpu0_gate high u0 pu0 vdd vss nand2
Xpu5_drv pu5 onb5 vdd vss predrv
Xpu4_drv pu4 onb4 vdd vss predrv
Xpu3_drv pu3 onb3 vdd vss predrv
Xpu2_drv pu2 onb2 vdd vss predrv
Xpu1_drv pu1 onb1 vdd vss predrv
Xpu0_drv pu0 onb0 vdd vss predrv
Cw_onb5 onb5 vss 10f $ wire estimate
Cw_onb4 onb4 vss 6f $ wire estimate
Cw_onb3 onb3 vss 4f $ wire estimate
Cw_onb2 onb2 vss 3f $ wire estimate
Cw_onb1 onb1 vss 3f $ wire estimate
Cw_onb0 onb0 vss 3f $ wire estimate
Xlegs_pu onb5 onb4 onb3 onb2 onb1 onb0 pad vdd vss drvpu

Cw_pad pad vss 15f $ wire estimate
.ends

* WRITE PATH
.subckt tx ck1g ck250 d0 d1 d2 d3 rst oe p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad vdd vss
Xser ck1g ck250 d0 d1 d2 d3 rst serial vdd vss ser4
Cw_serial serial vss 5f $ wire estimate
Xdrv serial oe p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad vdd vss drv
.ends
