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
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=k[63:0]}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=vref}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPI[5:0] W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 lab=c5,c4,c3,c2,c1,c0}
C {devices/lab_pin.sym} 800 30 0 1 {name=l12 lab=c5b,c4b,c3b,c2b,c1b,c0b}
C {devices/lab_pin.sym} 800 0 0 1 {name=l13 lab=vdd}
T {code complements, four NOR inputs each} 825 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNI[5:0] W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l14 lab=c5b,c4b,c3b,c2b,c1b,c0b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 lab=c5,c4,c3,c2,c1,c0}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPS2[7:0] W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=c2b,c2b,c2b,c2b,c2,c2,c2,c2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 lab=sx[7:0]}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=vdd}
T {one-hot low code, NOR3 of the code literals} 45 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MPS1[7:0] W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 190 0 1 {name=l22 lab=sx[7:0]}
C {devices/lab_pin.sym} 240 220 0 0 {name=l23 lab=c1b,c1b,c1,c1,c1b,c1b,c1,c1}
C {devices/lab_pin.sym} 280 250 0 1 {name=l24 lab=sy[7:0]}
C {devices/lab_pin.sym} 280 220 0 1 {name=l25 lab=vdd}
T {pMOS stack of three, 4 um each} 305 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MPS0[7:0] W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 190 0 1 {name=l26 lab=sy[7:0]}
C {devices/lab_pin.sym} 500 220 0 0 {name=l27 lab=c0b,c0,c0b,c0,c0b,c0,c0b,c0}
C {devices/lab_pin.sym} 540 250 0 1 {name=l28 lab=s[7:0]}
C {devices/lab_pin.sym} 540 220 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MNS2[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 190 0 1 {name=l30 lab=s[7:0]}
C {devices/lab_pin.sym} 760 220 0 0 {name=l31 lab=c2b,c2b,c2b,c2b,c2,c2,c2,c2}
C {devices/lab_pin.sym} 800 250 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 800 220 0 1 {name=l33 lab=vss}
T {NOR pull-downs, 1 um} 825 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNS1[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l34 lab=s[7:0]}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l35 lab=c1b,c1b,c1,c1,c1b,c1b,c1,c1}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MNS0[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l38 lab=s[7:0]}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l39 lab=c0b,c0,c0b,c0,c0b,c0,c0b,c0}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPH2[7:0] W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=c5b,c5b,c5b,c5b,c5,c5,c5,c5}
C {devices/lab_pin.sym} 20 470 0 1 {name=l44 lab=hx[7:0]}
C {devices/lab_pin.sym} 20 440 0 1 {name=l45 lab=vdd}
T {one-hot high code} 45 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPH1[7:0] W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 410 0 1 {name=l46 lab=hx[7:0]}
C {devices/lab_pin.sym} 240 440 0 0 {name=l47 lab=c4b,c4b,c4,c4,c4b,c4b,c4,c4}
C {devices/lab_pin.sym} 280 470 0 1 {name=l48 lab=hy[7:0]}
C {devices/lab_pin.sym} 280 440 0 1 {name=l49 lab=vdd}
T {pMOS stack of three, 4 um each} 305 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MPH0[7:0] W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 1 {name=l50 lab=hy[7:0]}
C {devices/lab_pin.sym} 500 440 0 0 {name=l51 lab=c3b,c3,c3b,c3,c3b,c3,c3b,c3}
C {devices/lab_pin.sym} 540 470 0 1 {name=l52 lab=h[7:0]}
C {devices/lab_pin.sym} 540 440 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MNH2[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 1 {name=l54 lab=h[7:0]}
C {devices/lab_pin.sym} 760 440 0 0 {name=l55 lab=c5b,c5b,c5b,c5b,c5,c5,c5,c5}
C {devices/lab_pin.sym} 800 470 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 800 440 0 1 {name=l57 lab=vss}
T {NOR pull-downs, 1 um} 825 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MNH1[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l58 lab=h[7:0]}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l59 lab=c4b,c4b,c4,c4,c4b,c4b,c4,c4}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MNH0[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l62 lab=h[7:0]}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l63 lab=c3b,c3,c3b,c3,c3b,c3,c3b,c3}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 660 0 0 {name=MS0[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l66 lab=g[0]}
C {devices/lab_pin.sym} -20 660 0 0 {name=l67 lab=s[7:0]}
C {devices/lab_pin.sym} 20 690 0 1 {name=l68 lab=k[7:0]}
C {devices/lab_pin.sym} 20 660 0 1 {name=l69 lab=vss}
T {native nMOS 3 um, taps to group, 8 of 64 on} 45 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 260 660 0 0 {name=MS1[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 630 0 1 {name=l70 lab=g[1]}
C {devices/lab_pin.sym} 240 660 0 0 {name=l71 lab=s[7:0]}
C {devices/lab_pin.sym} 280 690 0 1 {name=l72 lab=k[15:8]}
C {devices/lab_pin.sym} 280 660 0 1 {name=l73 lab=vss}
T {wider adds injected charge} 305 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 660 0 0 {name=MS2[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 630 0 1 {name=l74 lab=g[2]}
C {devices/lab_pin.sym} 500 660 0 0 {name=l75 lab=s[7:0]}
C {devices/lab_pin.sym} 540 690 0 1 {name=l76 lab=k[23:16]}
C {devices/lab_pin.sym} 540 660 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 780 660 0 0 {name=MS3[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 630 0 1 {name=l78 lab=g[3]}
C {devices/lab_pin.sym} 760 660 0 0 {name=l79 lab=s[7:0]}
C {devices/lab_pin.sym} 800 690 0 1 {name=l80 lab=k[31:24]}
C {devices/lab_pin.sym} 800 660 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1040 660 0 0 {name=MS4[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l82 lab=g[4]}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l83 lab=s[7:0]}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l84 lab=k[39:32]}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 660 0 0 {name=MS5[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l86 lab=g[5]}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l87 lab=s[7:0]}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l88 lab=k[47:40]}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1560 660 0 0 {name=MS6[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l90 lab=g[6]}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l91 lab=s[7:0]}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l92 lab=k[55:48]}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1820 660 0 0 {name=MS7[7:0] W=3 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l94 lab=g[7]}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l95 lab=s[7:0]}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l96 lab=k[63:56]}
C {devices/lab_pin.sym} 1840 660 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 880 0 0 {name=MG[7:0] W=6 L=0.5 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l98 lab=vref}
C {devices/lab_pin.sym} -20 880 0 0 {name=l99 lab=h[7:0]}
C {devices/lab_pin.sym} 20 910 0 1 {name=l100 lab=g[7:0]}
C {devices/lab_pin.sym} 20 880 0 1 {name=l101 lab=vss}
T {native nMOS 6 um, group to vref, one of 8 on} 45 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 880 0 0 {name=Cwg[7:0] m=1 value=5f}
C {devices/lab_pin.sym} 260 850 0 0 {name=l102 lab=g[7:0]}
C {devices/lab_pin.sym} 260 910 0 0 {name=l103 lab=vss}
T {wire estimate} 305 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 880 0 0 {name=Cwvref m=1 value=10f}
C {devices/lab_pin.sym} 520 850 0 0 {name=l104 lab=vref}
C {devices/lab_pin.sym} 520 910 0 0 {name=l105 lab=vss}
T {wire estimate} 565 825 0 0 0.2 0.2 {}
