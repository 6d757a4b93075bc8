v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail switch} 45 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MI1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=x1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {input pair, long L for offset} 305 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MI2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=x2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=om}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=op}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=x1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {cross-coupled pair} 825 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=op}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=om}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=x2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=op}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=om}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=om}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=op}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 190 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 280 250 0 1 {name=l31 lab=om}
C {devices/lab_pin.sym} 280 220 0 1 {name=l32 lab=vdd}
T {reset while clk is low} 305 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 190 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 540 250 0 1 {name=l35 lab=op}
C {devices/lab_pin.sym} 540 220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 190 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 800 250 0 1 {name=l39 lab=x1}
C {devices/lab_pin.sym} 800 220 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l43 lab=x2}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MBP1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=om}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l47 lab=sb}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l48 lab=vdd}
T {buffers give both sides the same load whatever q holds} 1345 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MBN1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=sb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=om}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MBP2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 410 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 240 440 0 0 {name=l54 lab=op}
C {devices/lab_pin.sym} 280 470 0 1 {name=l55 lab=rb}
C {devices/lab_pin.sym} 280 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MBN2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 1 {name=l57 lab=rb}
C {devices/lab_pin.sym} 500 440 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 540 470 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 540 440 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MLP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 760 440 0 0 {name=l62 lab=rb}
C {devices/lab_pin.sym} 800 470 0 1 {name=l63 lab=s1}
C {devices/lab_pin.sym} 800 440 0 1 {name=l64 lab=vdd}
T {NOR latch holds q through the reset phase} 825 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MLP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l65 lab=s1}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l67 lab=q}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l69 lab=q}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l70 lab=rb}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=q}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MLP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 630 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 240 660 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 280 690 0 1 {name=l79 lab=s2}
C {devices/lab_pin.sym} 280 660 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MLP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 630 0 1 {name=l81 lab=s2}
C {devices/lab_pin.sym} 500 660 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 540 690 0 1 {name=l83 lab=qb}
C {devices/lab_pin.sym} 540 660 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MLN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 630 0 1 {name=l85 lab=qb}
C {devices/lab_pin.sym} 760 660 0 0 {name=l86 lab=sb}
C {devices/lab_pin.sym} 800 690 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 660 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MLN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l92 lab=vss}
