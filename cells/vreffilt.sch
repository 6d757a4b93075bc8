v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RF W=2.85 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {about 0.54 kohm, most of the settling budget goes to the ladder} 45 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MCF W=5 L=5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 lab=vss}
T {about 0.63 pF, enough to hold kickback under 10 mV, inverted because VREF sits above 0.9 V} 305 -55 0 0 0.2 0.2 {}
