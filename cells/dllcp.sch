v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -300 -240 0 0 {name=p10 lab=slow}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=force_slow}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=c3}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=c2}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=c1}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=c0}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fsb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=force_slow}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=fsb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=force_slow}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPU1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 lab=upx}
C {devices/lab_pin.sym} 460 0 0 1 {name=l10 lab=pd}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPU2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 30 0 0 {name=l13 lab=up}
C {devices/lab_pin.sym} 700 0 0 1 {name=l14 lab=force_slow}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=upx}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNU1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=up}
C {devices/lab_pin.sym} 940 0 0 1 {name=l18 lab=pd}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=nuf}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
T {up = !((pd | force_slow) & en)} 1000 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNU2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=up}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l22 lab=force_slow}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=nuf}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPDN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} -20 200 0 1 {name=l26 lab=up}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 170 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 lab=up}
C {devices/lab_pin.sym} 260 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MPB1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 230 0 0 {name=l33 lab=bx}
C {devices/lab_pin.sym} 460 200 0 1 {name=l34 lab=pd}
C {devices/lab_pin.sym} 500 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPB2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 230 0 0 {name=l37 lab=boost}
C {devices/lab_pin.sym} 700 200 0 1 {name=l38 lab=fsb}
C {devices/lab_pin.sym} 740 170 0 0 {name=l39 lab=bx}
C {devices/lab_pin.sym} 740 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 170 0 0 {name=l41 lab=boost}
C {devices/lab_pin.sym} 940 200 0 1 {name=l42 lab=pd}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vss}
T {boost = force_slow & !pd} 1000 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 lab=boost}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l46 lab=fsb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPC0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=cb0}
C {devices/lab_pin.sym} -20 400 0 1 {name=l50 lab=c0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MNC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 370 0 0 {name=l53 lab=cb0}
C {devices/lab_pin.sym} 220 400 0 1 {name=l54 lab=c0}
C {devices/lab_pin.sym} 260 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 260 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 430 0 0 {name=l57 lab=cb1}
C {devices/lab_pin.sym} 460 400 0 1 {name=l58 lab=c1}
C {devices/lab_pin.sym} 500 370 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 370 0 0 {name=l61 lab=cb1}
C {devices/lab_pin.sym} 700 400 0 1 {name=l62 lab=c1}
C {devices/lab_pin.sym} 740 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 430 0 0 {name=l65 lab=cb2}
C {devices/lab_pin.sym} 940 400 0 1 {name=l66 lab=c2}
C {devices/lab_pin.sym} 980 370 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l69 lab=cb2}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l70 lab=c2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPC3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=cb3}
C {devices/lab_pin.sym} -20 600 0 1 {name=l74 lab=c3}
C {devices/lab_pin.sym} 20 570 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MNC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 570 0 0 {name=l77 lab=cb3}
C {devices/lab_pin.sym} 220 600 0 1 {name=l78 lab=c3}
C {devices/lab_pin.sym} 260 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 600 0 0 {name=RREF L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 480 630 0 0 {name=l82 lab=nref}
C {devices/lab_pin.sym} 460 600 0 1 {name=l83 lab=vss}
T {sets the 10 uA reference} 520 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MNREF W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 570 0 0 {name=l84 lab=nref}
C {devices/lab_pin.sym} 700 600 0 1 {name=l85 lab=nref}
C {devices/lab_pin.sym} 740 630 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l87 lab=vss}
T {reference diode, L=1 for matching} 760 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MNPR W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 570 0 0 {name=l88 lab=pref}
C {devices/lab_pin.sym} 940 600 0 1 {name=l89 lab=nref}
C {devices/lab_pin.sym} 980 630 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPREF W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l92 lab=pref}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l93 lab=pref}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNL0 W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l96 lab=nl0}
C {devices/lab_pin.sym} -20 800 0 1 {name=l97 lab=nref}
C {devices/lab_pin.sym} 20 830 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l99 lab=vss}
T {unit leg 4 uA} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MNW0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 770 0 0 {name=l100 lab=ndac}
C {devices/lab_pin.sym} 220 800 0 1 {name=l101 lab=c0}
C {devices/lab_pin.sym} 260 830 0 0 {name=l102 lab=nl0}
C {devices/lab_pin.sym} 260 800 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MPL0 W=3.2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 830 0 0 {name=l104 lab=pl0}
C {devices/lab_pin.sym} 460 800 0 1 {name=l105 lab=pref}
C {devices/lab_pin.sym} 500 770 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 500 800 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MPW0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 830 0 0 {name=l108 lab=pdac}
C {devices/lab_pin.sym} 700 800 0 1 {name=l109 lab=cb0}
C {devices/lab_pin.sym} 740 770 0 0 {name=l110 lab=pl0}
C {devices/lab_pin.sym} 740 800 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MNL1 W=1.6 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 770 0 0 {name=l112 lab=nl1}
C {devices/lab_pin.sym} 940 800 0 1 {name=l113 lab=nref}
C {devices/lab_pin.sym} 980 830 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 980 800 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNW1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l116 lab=ndac}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l117 lab=c1}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l118 lab=nl1}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPL1 W=3.2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l120 lab=pl1}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l121 lab=pref}
C {devices/lab_pin.sym} 20 970 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 1000 0 0 {name=MPW1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l124 lab=pdac}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l125 lab=cb1}
C {devices/lab_pin.sym} 260 970 0 0 {name=l126 lab=pl1}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MNL2 W=1.6 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 970 0 0 {name=l128 lab=nl2}
C {devices/lab_pin.sym} 460 1000 0 1 {name=l129 lab=nref}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MNW2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 970 0 0 {name=l132 lab=ndac}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l133 lab=c2}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l134 lab=nl2}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=MPL2 W=3.2 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l136 lab=pl2}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l137 lab=pref}
C {devices/lab_pin.sym} 980 970 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPW2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l140 lab=pdac}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l141 lab=cb2}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l142 lab=pl2}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNL3 W=1.6 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l144 lab=nl3}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l145 lab=nref}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=MNW3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l148 lab=ndac}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l149 lab=c3}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l150 lab=nl3}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=MPL3 W=3.2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l152 lab=pl3}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l153 lab=pref}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MPW3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l156 lab=pdac}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l157 lab=cb3}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l158 lab=pl3}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MNSD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l160 lab=sink}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l161 lab=dn}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l162 lab=ndac}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l163 lab=vss}
T {sink to VCTRL while dn} 1000 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNSU W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l164 lab=ndump}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l165 lab=up}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l166 lab=ndac}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPDUMP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l168 lab=ndump}
C {devices/lab_pin.sym} -20 1400 0 1 {name=l169 lab=ndump}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l171 lab=vdd}
T {dump held near the lock VCTRL to limit charge sharing} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=MPSU W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l172 lab=vctrl}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l173 lab=dn}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l174 lab=pdac}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l175 lab=vdd}
T {source to VCTRL while up} 280 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=MPSD W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l176 lab=pdump}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l177 lab=up}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l178 lab=pdac}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MNDUMP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l180 lab=pdump}
C {devices/lab_pin.sym} 700 1400 0 1 {name=l181 lab=pdump}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=MNX1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l184 lab=sink}
C {devices/lab_pin.sym} 940 1400 0 1 {name=l185 lab=boost}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l186 lab=bxs}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l187 lab=vss}
T {only while forced slow and pd reads late} 1000 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNX2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l188 lab=bxs}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l189 lab=vctrl}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l191 lab=vss}
T {1 um crosses the flat top by 60 ns at ff_cold, and the current fades with VCTRL before the lock range} 1240 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNEN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l192 lab=vctrl}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l193 lab=en}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l194 lab=sink}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l195 lab=vss}
T {sinks stop while the line is slower than the floor} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1600 0 0 {name=MPUF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l197 lab=en}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l198 lab=up}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l199 lab=vdd}
T {up while the line is slower than the floor} 280 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=MNUF W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l200 lab=nuf}
C {devices/lab_pin.sym} 460 1600 0 1 {name=l201 lab=en}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l203 lab=vss}
T {twice the width, in series with the pd and force_slow pair} 520 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MPFI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 700 1600 0 1 {name=l205 lab=slow}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l206 lab=en}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l207 lab=vdd}
T {en = line faster than the floor} 760 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MNFI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l208 lab=en}
C {devices/lab_pin.sym} 940 1600 0 1 {name=l209 lab=slow}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l211 lab=vss}
