v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=2.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN_0 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN_1 lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN_3 lab=vss}
T {4x unit, two fingers} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP W=5.2 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MP_0 lab=a}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MP_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MP_2 lab=y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MP_3 lab=vdd}
T {4x unit, four fingers} 340 45 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
