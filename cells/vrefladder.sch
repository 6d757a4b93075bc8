v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=k[63:0]}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RU[62:0] W=5.73 L=1.8 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=k[63:1]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=k[62:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {63 equal steps of about 87 ohm, two strips each} 45 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RB W=1.41 L=42.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=k[0]}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
T {bottom, narrow to keep the ladder capacitance low} 305 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RT W=1.41 L=10.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 lab=k[63]}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
T {top, narrow like the bottom} 565 -55 0 0 0.2 0.2 {}
