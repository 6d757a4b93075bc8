v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNS_0 lab=s}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MNS_1 lab=sb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MNS_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MNS_3 lab=vss}
T {select only, minimum} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPS W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MPS_0 lab=s}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MPS_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MPS_2 lab=sb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MPS_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNAd W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MNAd_0 lab=a}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MNAd_1 lab=a_n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MNAd_2 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MNAd_3 lab=vss}
T {stack at 2x unit} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNAe W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MNAe_0 lab=sb}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MNAe_1 lab=yb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MNAe_2 lab=a_n}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MNAe_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPAd W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MPAd_0 lab=a}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MPAd_1 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MPAd_2 lab=a_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MPAd_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPAe W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPAe_0 lab=s}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MPAe_1 lab=a_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MPAe_2 lab=yb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MPAe_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNBd W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNBd_0 lab=b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MNBd_1 lab=b_n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MNBd_2 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MNBd_3 lab=vss}
T {same as the a leg, so both paths match} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNBe W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MNBe_0 lab=s}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MNBe_1 lab=yb}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MNBe_2 lab=b_n}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MNBe_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPBd W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MPBd_0 lab=b}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MPBd_1 lab=vdd}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MPBd_2 lab=b_p}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MPBd_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPBe W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MPBe_0 lab=sb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MPBe_1 lab=b_p}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MPBe_2 lab=yb}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MPBe_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNY W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MNY_0 lab=yb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MNY_1 lab=y}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MNY_2 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MNY_3 lab=vss}
T {2x output for fanout 4} 1240 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=MPY W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MPY_0 lab=yb}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_MPY_1 lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l_MPY_2 lab=y}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l_MPY_3 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=s}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
