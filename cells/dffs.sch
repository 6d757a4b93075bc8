v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNC1_0 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MNC1_1 lab=clkb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MNC1_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MNC1_3 lab=vss}
T {1.5x unit, drives the slave gates} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MPC1_0 lab=clk}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MPC1_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MPC1_2 lab=clkb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MPC1_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MNC2_0 lab=clkb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MNC2_1 lab=clki}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MNC2_2 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MNC2_3 lab=vss}
T {minimum, master only} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MPC2_0 lab=clkb}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPC2_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MPC2_2 lab=clki}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MPC2_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNM W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MNM_0 lab=clkb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MNM_1 lab=master}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MNM_2 lab=d}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MNM_3 lab=vss}
T {master pass gate 1.5x for setup} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPM W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPM_0 lab=clki}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MPM_1 lab=d}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MPM_2 lab=master}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MPM_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNMGa W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNMGa_0 lab=master}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MNMGa_1 lab=masterb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MNMGa_2 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MNMGa_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNMGb W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MNMGb_0 lab=set}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MNMGb_1 lab=masterb}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MNMGb_2 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MNMGb_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPMGa W=3.4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MPMGa_0 lab=master}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MPMGa_1 lab=mg_stack}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MPMGa_2 lab=masterb}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MPMGa_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPMGb W=3.4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MPMGb_0 lab=set}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MPMGb_1 lab=vdd}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MPMGb_2 lab=mg_stack}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MPMGb_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNMKd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MNMKd_0 lab=masterb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MNMKd_1 lab=mk_n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MNMKd_2 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MNMKd_3 lab=vss}
T {keeper, minimum} 1240 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNMKe W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MNMKe_0 lab=clki}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_MNMKe_1 lab=master}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l_MNMKe_2 lab=mk_n}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l_MNMKe_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPMKd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MPMKd_0 lab=masterb}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MPMKd_1 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MPMKd_2 lab=mk_p}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MPMKd_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPMKe W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MPMKe_0 lab=clkb}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MPMKe_1 lab=mk_p}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MPMKe_2 lab=master}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MPMKe_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MNS_0 lab=clk}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MNS_1 lab=slave}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MNS_2 lab=masterb}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MNS_3 lab=vss}
T {slave pass gate wide for clk-to-q} 640 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MPS_0 lab=clkb}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MPS_1 lab=masterb}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MPS_2 lab=slave}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MPS_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MPSKe W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MPSKe_0 lab=clk}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l_MPSKe_1 lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_MPSKe_2 lab=sk_p}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_MPSKe_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPSKa W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l_MPSKa_0 lab=q}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l_MPSKa_1 lab=sk_p}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l_MPSKa_2 lab=sk_m}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l_MPSKa_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPSKb W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_MPSKb_0 lab=set}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_MPSKb_1 lab=sk_m}
C {devices/lab_pin.sym} 20 810 0 0 {name=l_MPSKb_2 lab=slave}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_MPSKb_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNSKe W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 780 0 0 {name=l_MNSKe_0 lab=clkb}
C {devices/lab_pin.sym} 320 750 0 0 {name=l_MNSKe_1 lab=slave}
C {devices/lab_pin.sym} 320 810 0 0 {name=l_MNSKe_2 lab=sk_n}
C {devices/lab_pin.sym} 320 780 0 0 {name=l_MNSKe_3 lab=vss}
T {long keeper, it fights the pass gate until clkb falls} 340 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNSKa W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 780 0 0 {name=l_MNSKa_0 lab=q}
C {devices/lab_pin.sym} 620 750 0 0 {name=l_MNSKa_1 lab=sk_n}
C {devices/lab_pin.sym} 620 810 0 0 {name=l_MNSKa_2 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l_MNSKa_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNSKb W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 780 0 0 {name=l_MNSKb_0 lab=set}
C {devices/lab_pin.sym} 920 750 0 0 {name=l_MNSKb_1 lab=sk_n}
C {devices/lab_pin.sym} 920 810 0 0 {name=l_MNSKb_2 lab=vss}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_MNSKb_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNF W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l_MNF_0 lab=set}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l_MNF_1 lab=slave}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l_MNF_2 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l_MNF_3 lab=vss}
T {direct slave force, the master drives the same level} 1240 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNO W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l_MNO_0 lab=slave}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l_MNO_1 lab=q}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l_MNO_2 lab=vss}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l_MNO_3 lab=vss}
T {2x unit for fanout 4} 1540 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPO W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l_MPO_0 lab=slave}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l_MPO_1 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l_MPO_2 lab=q}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l_MPO_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MNQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l_MNQ_0 lab=q}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l_MNQ_1 lab=qb}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l_MNQ_2 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l_MNQ_3 lab=vss}
T {qb is a light output} 340 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MPQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l_MPQ_0 lab=q}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l_MPQ_1 lab=vdd}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l_MPQ_2 lab=qb}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l_MPQ_3 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=set}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vss}
