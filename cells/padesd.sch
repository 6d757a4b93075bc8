v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DN model=diode_pw2nd_05v5_esd area=31.2 perim=101.2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {four 12 x 0.65 um stripes} 45 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 260 0 0 0 {name=DP model=diode_pd2nw_05v5_esd area=31.2 perim=101.2 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 lab=pad}
T {same stripes as DN} 305 -55 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 0 0 0 {name=Cwpad m=1 value=60f}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
T {wire estimate (pad metal and its stack)} 565 -55 0 0 0.2 0.2 {}
