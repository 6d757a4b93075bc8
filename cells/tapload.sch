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
T {local clock inverter of the tap gate, same size} 40 45 0 0 0.15 0.15 {}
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
T {second local phase, same size} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MPD_0 lab=tap_b}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPD_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MPD_2 lab=tap_d}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MPD_3 lab=vdd}
T {p at 2x n} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNBL W=0.42 L=0.15 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MNBL_0 lab=tap_b}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MNBL_1 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MNBL_2 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MNBL_3 lab=vss}
T {the five n gates on tap_b of a disabled gate, whose channels sit at 0 V (mult 5)} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPBL W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MPBL_0 lab=tap_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MPBL_1 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MPBL_2 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MPBL_3 lab=vdd}
T {the two minimum p pass gates on tap_b, channels at VDD (mult 2)} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPBK W=0.84 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MPBK_0 lab=tap_b}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MPBK_1 lab=vdd}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MPBK_2 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MPBK_3 lab=vdd}
T {the two p keeper clock devices on tap_b, at VDD (mult 2)} 340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNDL W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MNDL_0 lab=tap_d}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MNDL_1 lab=vss}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MNDL_2 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MNDL_3 lab=vss}
T {the two n keeper clock devices on tap_d, at 0 V (mult 2)} 640 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNDH W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MNDH_0 lab=tap_d}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MNDH_1 lab=vdd}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MNDH_2 lab=vdd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MNDH_3 lab=vss}
T {the two n slave pass gates on tap_d, channels at VDD (mult 2)} 940 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPDL W=0.42 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MPDL_0 lab=tap_d}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MPDL_1 lab=vss}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MPDL_2 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MPDL_3 lab=vdd}
T {the three p pass gates on tap_d, channels at 0 V (mult 3)} 1240 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPDK W=0.84 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MPDK_0 lab=tap_d}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MPDK_1 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MPDK_2 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MPDK_3 lab=vdd}
T {the two p keeper clock devices on tap_d, at VDD (mult 2)} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNGa W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MNGa_0 lab=tap}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MNGa_1 lab=gclk_b}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MNGa_2 lab=stack}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MNGa_3 lab=vss}
T {gate NAND as in the tap gate, tap on top} 340 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNGb W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MNGb_0 lab=vss}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MNGb_1 lab=stack}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MNGb_2 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MNGb_3 lab=vss}
T {enable input held low} 640 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPGa W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MPGa_0 lab=tap}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MPGa_1 lab=vdd}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MPGa_2 lab=gclk_b}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MPGa_3 lab=vdd}
T {unit p} 940 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MPGb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MPGb_0 lab=vss}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l_MPGb_1 lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_MPGb_2 lab=gclk_b}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_MPGb_3 lab=vdd}
T {holds the disabled gate high} 1240 565 0 0 0.15 0.15 {}
T {Tap load: a disabled tap gate as its tap sees it. The tap drives the same inverter and NAND as in tapgate;} -300 -360 0 0 0.2 0.2 {}
T {the clocked devices of the gate's flops and latch load tap_b and tap_d as devices of the same size whose} -300 -330 0 0 0.2 0.2 {}
T {channels sit at the levels that a disabled gate holds. For decks that need the taps' load but no mux (tap load note).} -300 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=tap}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
