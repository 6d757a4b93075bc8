v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {quarter of the cell starving pMOS} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MNR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=nr}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
T {on switch, quarter scale} 280 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNSR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=nr}
C {devices/lab_pin.sym} 460 0 0 1 {name=l10 lab=vctrl}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {quarter of the cell starving nMOS} 520 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPC W=8 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 700 0 0 1 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vdd}
T {decoupling to VDD, vbp follows VDD} 760 40 0 0 0.15 0.15 {}
