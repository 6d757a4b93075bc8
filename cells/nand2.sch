v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNa W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNa_0 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MNa_1 lab=y}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MNa_2 lab=stack}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MNa_3 lab=vss}
T {n doubled for the stack} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNb W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MNb_0 lab=b}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MNb_1 lab=stack}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MNb_2 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MNb_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPa W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MPa_0 lab=a}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MPa_1 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MPa_2 lab=y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MPa_3 lab=vdd}
T {p parallel, unit} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPb W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MPb_0 lab=b}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPb_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MPb_2 lab=y}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MPb_3 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
