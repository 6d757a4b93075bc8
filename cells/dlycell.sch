v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=tap}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSA W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=pa}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {starving, 4x the switch} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPA W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 lab=pa}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {plain pMOS at min L, faster than LVT at 0.35} 280 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 460 0 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=na}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {LVT switch, fanout near one} 520 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNSA W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 700 0 0 1 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {starving, 4x the switch} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPSB W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 940 0 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l22 lab=mid}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 200 0 1 {name=l26 lab=mid}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNSB W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 170 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 260 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MPT1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 230 0 0 {name=l33 lab=tapb}
C {devices/lab_pin.sym} 460 200 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 500 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l36 lab=vdd}
T {tap buffer input, minimum} 520 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 170 0 0 {name=l37 lab=tapb}
C {devices/lab_pin.sym} 700 200 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} 740 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 740 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPT2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 230 0 0 {name=l41 lab=tap}
C {devices/lab_pin.sym} 940 200 0 1 {name=l42 lab=tapb}
C {devices/lab_pin.sym} 980 170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vdd}
T {drives two clock gates and the tap wire} 1000 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNT2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 lab=tap}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l46 lab=tapb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=dummy}
C {devices/lab_pin.sym} -20 400 0 1 {name=l50 lab=mid}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {dummy, same load on mid as the tap buffer on out} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 370 0 0 {name=l53 lab=dummy}
C {devices/lab_pin.sym} 220 400 0 1 {name=l54 lab=mid}
C {devices/lab_pin.sym} 260 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 260 400 0 0 {name=l56 lab=vss}
