v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1_0 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN1_1 lab=mid}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN1_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN1_3 lab=vss}
T {small load on the unit gate before it} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=3 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MP1_0 lab=in}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MP1_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MP1_2 lab=mid}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MP1_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN2_0 lab=mid}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MN2_1 lab=out}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MN2_2 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MN2_3 lab=vss}
T {drives up to 200 fF of leg gates} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=10 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MP2_0 lab=mid}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MP2_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MP2_2 lab=out}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MP2_3 lab=vdd}
T {strong pull-down turn-on, sets the fall edge} 940 45 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_in lab=in}
C {devices/opin.sym} -400 -260 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -400 -220 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p_vss lab=vss}
