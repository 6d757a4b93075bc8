v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=db}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {same as the clock input, so both taps see one load} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MND W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=db}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=d}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPCA W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 lab=clka}
C {devices/lab_pin.sym} 460 0 0 1 {name=l10 lab=clk}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vdd}
T {two extra stages delay the clock by about the setup time} 520 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNCA W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=clka}
C {devices/lab_pin.sym} 700 0 0 1 {name=l14 lab=clk}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPCB W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 lab=clkd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l18 lab=clka}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNCB W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=clkd}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l22 lab=clka}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPC1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=clkb}
C {devices/lab_pin.sym} -20 200 0 1 {name=l26 lab=clkd}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNC1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 170 0 0 {name=l29 lab=clkb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 lab=clkd}
C {devices/lab_pin.sym} 260 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MPC2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 230 0 0 {name=l33 lab=clki}
C {devices/lab_pin.sym} 460 200 0 1 {name=l34 lab=clkb}
C {devices/lab_pin.sym} 500 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNC2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 170 0 0 {name=l37 lab=clki}
C {devices/lab_pin.sym} 700 200 0 1 {name=l38 lab=clkb}
C {devices/lab_pin.sym} 740 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 740 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPR W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 230 0 0 {name=l41 lab=rstb}
C {devices/lab_pin.sym} 940 200 0 1 {name=l42 lab=rst}
C {devices/lab_pin.sym} 980 170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 lab=rstb}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l46 lab=rst}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNT1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=m}
C {devices/lab_pin.sym} -20 400 0 1 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=db}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {master open while clk is low} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=MPT1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 430 0 0 {name=l53 lab=m}
C {devices/lab_pin.sym} 220 400 0 1 {name=l54 lab=clki}
C {devices/lab_pin.sym} 260 370 0 0 {name=l55 lab=db}
C {devices/lab_pin.sym} 260 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MPM1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 430 0 0 {name=l57 lab=mb}
C {devices/lab_pin.sym} 460 400 0 1 {name=l58 lab=m}
C {devices/lab_pin.sym} 500 370 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l60 lab=vdd}
T {master regenerates through M1 and M2} 520 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNM1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 370 0 0 {name=l61 lab=mb}
C {devices/lab_pin.sym} 700 400 0 1 {name=l62 lab=m}
C {devices/lab_pin.sym} 740 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MPM2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 430 0 0 {name=l65 lab=mfb}
C {devices/lab_pin.sym} 940 400 0 1 {name=l66 lab=mb}
C {devices/lab_pin.sym} 980 370 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNM2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l69 lab=mfb}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l70 lab=mb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=m}
C {devices/lab_pin.sym} -20 600 0 1 {name=l74 lab=clki}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=mfb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=MPT2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 630 0 0 {name=l77 lab=m}
C {devices/lab_pin.sym} 220 600 0 1 {name=l78 lab=clkb}
C {devices/lab_pin.sym} 260 570 0 0 {name=l79 lab=mfb}
C {devices/lab_pin.sym} 260 600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MNT3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 570 0 0 {name=l81 lab=s}
C {devices/lab_pin.sym} 460 600 0 1 {name=l82 lab=clki}
C {devices/lab_pin.sym} 500 630 0 0 {name=l83 lab=mb}
C {devices/lab_pin.sym} 500 600 0 0 {name=l84 lab=vss}
T {slave open while clk is high} 520 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MPT3 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 630 0 0 {name=l85 lab=s}
C {devices/lab_pin.sym} 700 600 0 1 {name=l86 lab=clkb}
C {devices/lab_pin.sym} 740 570 0 0 {name=l87 lab=mb}
C {devices/lab_pin.sym} 740 600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPN1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 0 0 {name=l89 lab=sb}
C {devices/lab_pin.sym} 940 600 0 1 {name=l90 lab=s}
C {devices/lab_pin.sym} 980 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPN2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l93 lab=sb}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l94 lab=rstb}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNN1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=sb}
C {devices/lab_pin.sym} -20 800 0 1 {name=l98 lab=s}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=nn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {rst forces sb high, q low} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MNN2 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 770 0 0 {name=l101 lab=nn}
C {devices/lab_pin.sym} 220 800 0 1 {name=l102 lab=rstb}
C {devices/lab_pin.sym} 260 830 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 260 800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 830 0 0 {name=l105 lab=sfb}
C {devices/lab_pin.sym} 460 800 0 1 {name=l106 lab=sb}
C {devices/lab_pin.sym} 500 770 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 500 800 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 770 0 0 {name=l109 lab=sfb}
C {devices/lab_pin.sym} 700 800 0 1 {name=l110 lab=sb}
C {devices/lab_pin.sym} 740 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 740 800 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MNT4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 770 0 0 {name=l113 lab=s}
C {devices/lab_pin.sym} 940 800 0 1 {name=l114 lab=clkb}
C {devices/lab_pin.sym} 980 830 0 0 {name=l115 lab=sfb}
C {devices/lab_pin.sym} 980 800 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPT4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l117 lab=s}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l118 lab=clki}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l119 lab=sfb}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPQ W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l121 lab=q}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l122 lab=sb}
C {devices/lab_pin.sym} 20 970 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 1000 0 0 {name=MNQ W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 970 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l126 lab=sb}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l128 lab=vss}
