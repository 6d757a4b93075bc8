v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNC_0 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MNC_1 lab=clkb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MNC_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MNC_3 lab=vss}
T {latch clock, minimum} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MPC_0 lab=clk}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MPC_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MPC_2 lab=clkb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MPC_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MNL_0 lab=clkb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MNL_1 lab=latch}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MNL_2 lab=en}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MNL_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPL W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MPL_0 lab=clk}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPL_1 lab=en}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MPL_2 lab=latch}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MPL_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MNL1_0 lab=latch}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MNL1_1 lab=latchb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MNL1_2 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MNL1_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPL1_0 lab=latch}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MPL1_1 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MPL1_2 lab=latchb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MPL1_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNKd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNKd_0 lab=latchb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MNKd_1 lab=k_n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MNKd_2 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MNKd_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNKe W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MNKe_0 lab=clk}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MNKe_1 lab=latch}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MNKe_2 lab=k_n}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MNKe_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPKd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MPKd_0 lab=latchb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MPKd_1 lab=vdd}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MPKd_2 lab=k_p}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MPKd_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPKe W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MPKe_0 lab=clkb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MPKe_1 lab=k_p}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MPKe_2 lab=latch}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MPKe_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MNL2_0 lab=latchb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MNL2_1 lab=enable}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MNL2_2 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MNL2_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=MPL2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MPL2_0 lab=latchb}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_MPL2_1 lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l_MPL2_2 lab=enable}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l_MPL2_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNAa W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MNAa_0 lab=clk}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MNAa_1 lab=gclkb}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MNAa_2 lab=a_stack}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MNAa_3 lab=vss}
T {clk on the top input, nearest the output} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNAb W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MNAb_0 lab=enable}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MNAb_1 lab=a_stack}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MNAb_2 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MNAb_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPAa W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MPAa_0 lab=clk}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MPAa_1 lab=vdd}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MPAa_2 lab=gclkb}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MPAa_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPAb W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MPAb_0 lab=enable}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MPAb_1 lab=vdd}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MPAb_2 lab=gclkb}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MPAb_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNO W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MNO_0 lab=gclkb}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l_MNO_1 lab=gclk}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_MNO_2 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_MNO_3 lab=vss}
T {2x unit to drive the OR tree} 1240 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPO W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l_MPO_0 lab=gclkb}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l_MPO_1 lab=vdd}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l_MPO_2 lab=gclk}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l_MPO_3 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=gclk}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
