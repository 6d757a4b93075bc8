v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNB_0 lab=tap}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MNB_1 lab=tap_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MNB_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MNB_3 lab=vss}
T {local clock, minimum to keep the tap load light} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MPB_0 lab=tap}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MPB_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MPB_2 lab=tap_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MPB_3 lab=vdd}
T {p at 2x n} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MND_0 lab=tap_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MND_1 lab=tap_d}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MND_2 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MND_3 lab=vss}
T {second phase, so the latches move after the gate sees the tap} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MPD_0 lab=tap_b}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPD_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MPD_2 lab=tap_d}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MPD_3 lab=vdd}
T {p at 2x n} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MNM_0 lab=tap_b}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MNM_1 lab=master}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MNM_2 lab=en}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MNM_3 lab=vss}
T {sampling pass gate, open while the tap is low} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPM W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPM_0 lab=tap_d}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MPM_1 lab=en}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MPM_2 lab=master}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MPM_3 lab=vdd}
T {minimum, en is driven hard} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNMI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNMI_0 lab=master}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MNMI_1 lab=master_b}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MNMI_2 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MNMI_3 lab=vss}
T {master inverter, minimum} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPMI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MPMI_0 lab=master}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MPMI_1 lab=vdd}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MPMI_2 lab=master_b}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MPMI_3 lab=vdd}
T {p at 2x n} 340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNMK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MNMK_0 lab=master_b}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MNMK_1 lab=master}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MNMK_2 lab=master_keep_n}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MNMK_3 lab=vss}
T {keeper at full strength, it regenerates while the tap is high} 640 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNMC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MNMC_0 lab=tap_d}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MNMC_1 lab=master_keep_n}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MNMC_2 lab=vss}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MNMC_3 lab=vss}
T {opens the keeper while the pass gate is open, so the pass gate never fights it} 940 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPMK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MPMK_0 lab=master_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MPMK_1 lab=master_keep_p}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MPMK_2 lab=master}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MPMK_3 lab=vdd}
T {keeper p at 2x n} 1240 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=MPMC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MPMC_0 lab=tap_b}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_MPMC_1 lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l_MPMC_2 lab=master_keep_p}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l_MPMC_3 lab=vdd}
T {clock device, p at 2x n} 1540 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MNS_0 lab=tap_d}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MNS_1 lab=slave}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MNS_2 lab=master_b}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MNS_3 lab=vss}
T {slave pass gate, open while the tap is high} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MPS_0 lab=tap_b}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MPS_1 lab=master_b}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MPS_2 lab=slave}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MPS_3 lab=vdd}
T {slave pass p, minimum} 340 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNSI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MNSI_0 lab=slave}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MNSI_1 lab=slave_b}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MNSI_2 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MNSI_3 lab=vss}
T {slave inverter, minimum; an unresolved slave has a whole period before the second stage closes} 640 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPSI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MPSI_0 lab=slave}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MPSI_1 lab=vdd}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MPSI_2 lab=slave_b}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MPSI_3 lab=vdd}
T {p at 2x n} 940 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNSK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MNSK_0 lab=slave_b}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l_MNSK_1 lab=slave}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_MNSK_2 lab=slave_keep_n}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_MNSK_3 lab=vss}
T {keeper at full strength, it goes on resolving while the tap is low} 1240 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MNSC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l_MNSC_0 lab=tap_b}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l_MNSC_1 lab=slave_keep_n}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l_MNSC_2 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l_MNSC_3 lab=vss}
T {opens the keeper while the pass gate is open} 1540 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPSK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_MPSK_0 lab=slave_b}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_MPSK_1 lab=slave_keep_p}
C {devices/lab_pin.sym} 20 810 0 0 {name=l_MPSK_2 lab=slave}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_MPSK_3 lab=vdd}
T {keeper p at 2x n} 40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPSC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 780 0 0 {name=l_MPSC_0 lab=tap_d}
C {devices/lab_pin.sym} 320 750 0 0 {name=l_MPSC_1 lab=vdd}
C {devices/lab_pin.sym} 320 810 0 0 {name=l_MPSC_2 lab=slave_keep_p}
C {devices/lab_pin.sym} 320 780 0 0 {name=l_MPSC_3 lab=vdd}
T {clock device, p at 2x n} 340 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 780 0 0 {name=l_MNE_0 lab=tap_b}
C {devices/lab_pin.sym} 620 750 0 0 {name=l_MNE_1 lab=enable}
C {devices/lab_pin.sym} 620 810 0 0 {name=l_MNE_2 lab=s2_b}
C {devices/lab_pin.sym} 620 780 0 0 {name=l_MNE_3 lab=vss}
T {gate latch, open while the tap is low. Dynamic, it holds only while the tap is high} 640 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 780 0 0 {name=l_MPE_0 lab=tap_d}
C {devices/lab_pin.sym} 920 750 0 0 {name=l_MPE_1 lab=s2_b}
C {devices/lab_pin.sym} 920 810 0 0 {name=l_MPE_2 lab=enable}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_MPE_3 lab=vdd}
T {gate latch p, minimum} 940 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNGa W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l_MNGa_0 lab=tap}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l_MNGa_1 lab=gclk_b}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l_MNGa_2 lab=stack}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l_MNGa_3 lab=vss}
T {tap on top, nearest the output, doubled for the stack} 1240 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNGb W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l_MNGb_0 lab=enable}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l_MNGb_1 lab=stack}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l_MNGb_2 lab=vss}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l_MNGb_3 lab=vss}
T {doubled for the stack} 1540 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPGa W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l_MPGa_0 lab=tap}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l_MPGa_1 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l_MPGa_2 lab=gclk_b}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l_MPGa_3 lab=vdd}
T {unit p, ends the pulse} 40 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPGb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l_MPGb_0 lab=enable}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l_MPGb_1 lab=vdd}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l_MPGb_2 lab=gclk_b}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l_MPGb_3 lab=vdd}
T {minimum, only holds a disabled gate high} 340 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN2M W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l_MN2M_0 lab=tap_b}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l_MN2M_1 lab=m2}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l_MN2M_2 lab=slave_b}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l_MN2M_3 lab=vss}
T {second stage: its pass gate opens while the tap is low, a period after the first stage took the enable} 40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MP2M W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l_MP2M_0 lab=tap_d}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l_MP2M_1 lab=slave_b}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l_MP2M_2 lab=m2}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l_MP2M_3 lab=vdd}
T {minimum, as the first stage's} 340 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MN2MI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l_MN2MI_0 lab=m2}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l_MN2MI_1 lab=m2_b}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l_MN2MI_2 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l_MN2MI_3 lab=vss}
T {second master inverter, minimum} 640 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MP2MI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l_MP2MI_0 lab=m2}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l_MP2MI_1 lab=vdd}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l_MP2MI_2 lab=m2_b}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l_MP2MI_3 lab=vdd}
T {p at 2x n} 940 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MN2MK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l_MN2MK_0 lab=m2_b}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l_MN2MK_1 lab=m2}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l_MN2MK_2 lab=m2_keep_n}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l_MN2MK_3 lab=vss}
T {keeper at full strength, as the first stage's} 1240 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MN2MC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l_MN2MC_0 lab=tap_d}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l_MN2MC_1 lab=m2_keep_n}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l_MN2MC_2 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l_MN2MC_3 lab=vss}
T {opens the keeper while the pass gate is open} 1540 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP2MK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l_MP2MK_0 lab=m2_b}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_MP2MK_1 lab=m2_keep_p}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l_MP2MK_2 lab=m2}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l_MP2MK_3 lab=vdd}
T {keeper p at 2x n} 40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MP2MC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l_MP2MC_0 lab=tap_b}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l_MP2MC_1 lab=vdd}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l_MP2MC_2 lab=m2_keep_p}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l_MP2MC_3 lab=vdd}
T {clock device, p at 2x n} 340 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MN2S W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l_MN2S_0 lab=tap_d}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l_MN2S_1 lab=s2}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l_MN2S_2 lab=m2_b}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l_MN2S_3 lab=vss}
T {second slave pass gate, open while the tap is high} 640 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=MP2S W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l_MP2S_0 lab=tap_b}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l_MP2S_1 lab=m2_b}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l_MP2S_2 lab=s2}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l_MP2S_3 lab=vdd}
T {second slave pass p, minimum} 940 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MN2SI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l_MN2SI_0 lab=s2}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l_MN2SI_1 lab=s2_b}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l_MN2SI_2 lab=vss}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l_MN2SI_3 lab=vss}
T {second slave inverter, minimum, it has half a period to reach the gate} 1240 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1560 0 0 {name=MP2SI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l_MP2SI_0 lab=s2}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l_MP2SI_1 lab=vdd}
C {devices/lab_pin.sym} 1520 1590 0 0 {name=l_MP2SI_2 lab=s2_b}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l_MP2SI_3 lab=vdd}
T {p at 2x n} 1540 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MN2SK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l_MN2SK_0 lab=s2_b}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l_MN2SK_1 lab=s2}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l_MN2SK_2 lab=s2_keep_n}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l_MN2SK_3 lab=vss}
T {keeper at full strength} 40 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MN2SC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l_MN2SC_0 lab=tap_b}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l_MN2SC_1 lab=s2_keep_n}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l_MN2SC_2 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l_MN2SC_3 lab=vss}
T {opens the keeper while the pass gate is open} 340 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MP2SK W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l_MP2SK_0 lab=s2_b}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l_MP2SK_1 lab=s2_keep_p}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l_MP2SK_2 lab=s2}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l_MP2SK_3 lab=vdd}
T {keeper p at 2x n} 640 1865 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=MP2SC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l_MP2SC_0 lab=tap_d}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l_MP2SC_1 lab=vdd}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l_MP2SC_2 lab=s2_keep_p}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l_MP2SC_3 lab=vdd}
T {clock device, p at 2x n} 940 1865 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=gclk_b}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
