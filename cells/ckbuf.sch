v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1_0 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN1_1 lab=stage1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN1_2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN1_3 lab=vss}
T {2x unit input} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MP1_0 lab=in}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MP1_1 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MP1_2 lab=stage1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MP1_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=3.9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN2_0 lab=stage1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MN2_1 lab=stage2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MN2_2 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MN2_3 lab=vss}
T {6x} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=7.8 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MP2_0 lab=stage1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MP2_1 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MP2_2 lab=stage2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MP2_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 W=11.7 L=0.15 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MN3_0 lab=stage2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MN3_1 lab=stage3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MN3_2 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MN3_3 lab=vss}
T {18x} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 W=23.4 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MP3_0 lab=stage2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MP3_1 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MP3_2 lab=stage3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MP3_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN4 W=39 L=0.15 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MN4_0 lab=stage3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MN4_1 lab=out}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MN4_2 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MN4_3 lab=vss}
T {60x, fanout near 5 into about 1 pF} 40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MP4 W=78 L=0.15 nf=60 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MP4_0 lab=stage3}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MP4_1 lab=vdd}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MP4_2 lab=out}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MP4_3 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
