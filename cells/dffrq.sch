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
T {minimum, local clock inverter} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MPC_0 lab=clk}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MPC_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MPC_2 lab=clkb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MPC_3 lab=vdd}
T {p at 2x n for equal edges} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MNR_0 lab=rst}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MNR_1 lab=rstb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MNR_2 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MNR_3 lab=vss}
T {minimum, rst is a slow control} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MPR_0 lab=rst}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPR_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MPR_2 lab=rstb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MPR_3 lab=vdd}
T {p at 2x n} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MNM_0 lab=clkb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MNM_1 lab=d}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MNM_2 lab=m}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MNM_3 lab=vss}
T {master pass gate, minimum} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPM_0 lab=clk}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MPM_1 lab=m}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MPM_2 lab=d}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MPM_3 lab=vdd}
T {p doubled for a fast rising write} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNA W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNA_0 lab=m}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MNA_1 lab=mb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MNA_2 lab=nand_stack}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MNA_3 lab=vss}
T {nand stack, 1.5x minimum for the series pair} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNB W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MNB_0 lab=rstb}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MNB_1 lab=nand_stack}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MNB_2 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MNB_3 lab=vss}
T {nand stack, as MNA} 340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MPA_0 lab=m}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MPA_1 lab=vdd}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MPA_2 lab=mb}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MPA_3 lab=vdd}
T {as the plain master inverter} 640 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MPB_0 lab=rstb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MPB_1 lab=vdd}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MPB_2 lab=mb}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MPB_3 lab=vdd}
T {holds mb high while rst is high} 940 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNMK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MNMK_0 lab=mb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MNMK_1 lab=m}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MNMK_2 lab=master_n}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MNMK_3 lab=vss}
T {n keeper, minimum, on only while clk is high} 1240 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNMC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MNMC_0 lab=clk}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_MNMC_1 lab=master_n}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l_MNMC_2 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l_MNMC_3 lab=vss}
T {clock switch of the n keeper, minimum} 1540 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPMK W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MPMK_0 lab=mb}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MPMK_1 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MPMK_2 lab=m}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MPMK_3 lab=vdd}
T {weak p keeper, long so the pass gate overrides it} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MNS_0 lab=clk}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MNS_1 lab=mb}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MNS_2 lab=s}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MNS_3 lab=vss}
T {slave pass gate, minimum} 340 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPS W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MPS_0 lab=clkb}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MPS_1 lab=s}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MPS_2 lab=mb}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MPS_3 lab=vdd}
T {p doubled, it passes the rising edge} 640 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNO W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MNO_0 lab=s}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MNO_1 lab=q}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MNO_2 lab=vss}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MNO_3 lab=vss}
T {unit output} 940 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MNP_0 lab=rst}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l_MNP_1 lab=q}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_MNP_2 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_MNP_3 lab=vss}
T {minimum, rst pulls q low at once} 1240 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPO W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l_MPO_0 lab=s}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l_MPO_1 lab=nor_stack}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l_MPO_2 lab=q}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l_MPO_3 lab=vdd}
T {p doubled for the stack, two fingers} 1540 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPP W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_MPP_0 lab=rst}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_MPP_1 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l_MPP_2 lab=nor_stack}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_MPP_3 lab=vdd}
T {in series with MPO, same size} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNSK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 780 0 0 {name=l_MNSK_0 lab=q}
C {devices/lab_pin.sym} 320 750 0 0 {name=l_MNSK_1 lab=s}
C {devices/lab_pin.sym} 320 810 0 0 {name=l_MNSK_2 lab=slave_n}
C {devices/lab_pin.sym} 320 780 0 0 {name=l_MNSK_3 lab=vss}
T {n keeper, minimum, on only while clk is low} 340 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 780 0 0 {name=l_MNSC_0 lab=clkb}
C {devices/lab_pin.sym} 620 750 0 0 {name=l_MNSC_1 lab=slave_n}
C {devices/lab_pin.sym} 620 810 0 0 {name=l_MNSC_2 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l_MNSC_3 lab=vss}
T {clock switch of the n keeper, minimum} 640 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPSK W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 780 0 0 {name=l_MPSK_0 lab=q}
C {devices/lab_pin.sym} 920 750 0 0 {name=l_MPSK_1 lab=vdd}
C {devices/lab_pin.sym} 920 810 0 0 {name=l_MPSK_2 lab=s}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_MPSK_3 lab=vdd}
T {weak p keeper, it also sets s while rst is high} 940 825 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
