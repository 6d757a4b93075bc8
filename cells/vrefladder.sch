v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=c5}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=c4}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=c3}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=c2}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=c1}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=c0}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=vref}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RU[62:0] W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=k[63:1]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=k[62:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {63 equal steps between code 0 (k[0]) and code 63 (k[63])} 45 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RB W=5.73 L=407 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=k[0]}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
T {bottom, 116 units} 305 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RT W=5.73 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 lab=k[63]}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
T {top, 31 units} 565 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPI[5:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 lab=c5,c4,c3,c2,c1,c0}
C {devices/lab_pin.sym} 800 30 0 1 {name=l12 lab=c5b,c4b,c3b,c2b,c1b,c0b}
C {devices/lab_pin.sym} 800 0 0 1 {name=l13 lab=vdd}
T {code complements} 825 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNI[5:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l14 lab=c5b,c4b,c3b,c2b,c1b,c0b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 lab=c5,c4,c3,c2,c1,c0}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPE0[31:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 lab=m0[31:0]}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=c0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 lab=k[62:0:2]}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=vdd}
T {pMOS pass gates, VREF never below 0.5 VDD} 45 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MPO0[31:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 190 0 1 {name=l22 lab=m0[31:0]}
C {devices/lab_pin.sym} 240 220 0 0 {name=l23 lab=c0b}
C {devices/lab_pin.sym} 280 250 0 1 {name=l24 lab=k[63:1:2]}
C {devices/lab_pin.sym} 280 220 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MPE1[15:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 190 0 1 {name=l26 lab=m1[15:0]}
C {devices/lab_pin.sym} 500 220 0 0 {name=l27 lab=c1}
C {devices/lab_pin.sym} 540 250 0 1 {name=l28 lab=m0[30:0:2]}
C {devices/lab_pin.sym} 540 220 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MPO1[15:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 190 0 1 {name=l30 lab=m1[15:0]}
C {devices/lab_pin.sym} 760 220 0 0 {name=l31 lab=c1b}
C {devices/lab_pin.sym} 800 250 0 1 {name=l32 lab=m0[31:1:2]}
C {devices/lab_pin.sym} 800 220 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MPE2[7:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l34 lab=m2[7:0]}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l35 lab=c2}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l36 lab=m1[14:0:2]}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPO2[7:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l38 lab=m2[7:0]}
C {devices/lab_pin.sym} -20 440 0 0 {name=l39 lab=c2b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l40 lab=m1[15:1:2]}
C {devices/lab_pin.sym} 20 440 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPE3[3:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 410 0 1 {name=l42 lab=m3[3:0]}
C {devices/lab_pin.sym} 240 440 0 0 {name=l43 lab=c3}
C {devices/lab_pin.sym} 280 470 0 1 {name=l44 lab=m2[6:0:2]}
C {devices/lab_pin.sym} 280 440 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MPO3[3:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 1 {name=l46 lab=m3[3:0]}
C {devices/lab_pin.sym} 500 440 0 0 {name=l47 lab=c3b}
C {devices/lab_pin.sym} 540 470 0 1 {name=l48 lab=m2[7:1:2]}
C {devices/lab_pin.sym} 540 440 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MPE4[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 1 {name=l50 lab=m4[1:0]}
C {devices/lab_pin.sym} 760 440 0 0 {name=l51 lab=c4}
C {devices/lab_pin.sym} 800 470 0 1 {name=l52 lab=m3[2:0:2]}
C {devices/lab_pin.sym} 800 440 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MPO4[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l54 lab=m4[1:0]}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l55 lab=c4b}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l56 lab=m3[3:1:2]}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPE5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l58 lab=vref}
C {devices/lab_pin.sym} -20 660 0 0 {name=l59 lab=c5}
C {devices/lab_pin.sym} 20 690 0 1 {name=l60 lab=m4[0:0:2]}
C {devices/lab_pin.sym} 20 660 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MPO5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 630 0 1 {name=l62 lab=vref}
C {devices/lab_pin.sym} 240 660 0 0 {name=l63 lab=c5b}
C {devices/lab_pin.sym} 280 690 0 1 {name=l64 lab=m4[1:1:2]}
C {devices/lab_pin.sym} 280 660 0 1 {name=l65 lab=vdd}
C {devices/capa.sym} 520 660 0 0 {name=Cwvref m=1 value=10f}
C {devices/lab_pin.sym} 520 630 0 0 {name=l66 lab=vref}
C {devices/lab_pin.sym} 520 690 0 0 {name=l67 lab=vss}
T {wire estimate} 565 605 0 0 0.2 0.2 {}
