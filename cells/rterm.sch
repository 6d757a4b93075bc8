v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static enable, minimum} 45 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNE W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MSW W=5 L=0.15 nf=1 mult=50 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {switch on the VDD side, so its drain is shunted by its own on-resistance} 565 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 780 0 0 0 {name=RT W=4 L=13.7 model=res_generic_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 780 30 0 0 {name=l14 lab=pad}
T {four legs, 58 ohm with the switch, contact heads (about 2 ohm) are not in the model} 825 -55 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 0 0 0 {name=Cwpad m=1 value=15f}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l15 lab=pad}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l16 lab=vss}
T {wire estimate (strap, and the poly body the model omits)} 1085 -55 0 0 0.2 0.2 {}
