v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/res.sym} 0 -300 0 0 {name=RHP0 value=mrcp1 m=4}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l_RHP0_0 lab=pad}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l_RHP0_1 lab=hp0}
T {poly head, 4 licons across the body, kit contact model} 20 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=RB0 W=1.6 L=23.36 model=res_generic_po spiceprefix=X mult=1}
C {devices/capa.sym} 260 -300 0 0 {name=CP0 m=1 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l_CP0_0 lab=hp0}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l_CP0_1 lab=vss}
C {devices/capa.sym} 260 -100 0 0 {name=CD0 m=1 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l_CD0_0 lab=hd0}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l_CD0_1 lab=vss}
T {estimate, poly over STI to substrate, half at each end, heads 0.33 um each} 280 -375 0 0 0.15 0.15 {}
T {area 1.06e-4 F/m2 of the kit's cap_p2ps, fringe 5.04e-11 F/m of the typical crpfsw_precision_1_1} 280 -360 0 0 0.15 0.15 {}
T {both scaled by the kit's corner factor sw_fox_poly_cap} 280 -345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l_RB0_0 lab=hp0}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l_RB0_1 lab=hd0}
T {body 1.6 x 23.36 um, width for 0.72 mA at ff_cold under 500 uA/um} 20 -155 0 0 0.15 0.15 {}
T {15.1 squares and 4-licon heads keep the resistance of the 2 x 30 um leg} 20 -140 0 0 0.15 0.15 {}
C {devices/res.sym} 0 -100 0 0 {name=RHD0 value=mrcp1 m=4}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l_RHD0_0 lab=hd0}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l_RHD0_1 lab=leg0}
C {sky130_fd_pr/nfet_01v8.sym} -20 30 0 0 {name=MN0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 30 0 0 {name=l_MN0_0 lab=on0}
C {devices/lab_pin.sym} 0 0 0 0 {name=l_MN0_1 lab=leg0}
C {devices/lab_pin.sym} 0 60 0 0 {name=l_MN0_2 lab=vss}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_MN0_3 lab=vss}
T {unit leg 1.36 kohm at tt, 40 ohm near code 34} 20 75 0 0 0.15 0.15 {}
T {1x} -60 -320 0 0 0.15 0.15 {}
C {devices/res.sym} 400 -300 0 0 {name=RHP1 value=mrcp1 m=8}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l_RHP1_0 lab=pad}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l_RHP1_1 lab=hp1}
C {sky130_fd_pr/res_generic_po.sym} 400 -200 0 0 {name=RB1 W=1.6 L=23.36 model=res_generic_po spiceprefix=X mult=2}
C {devices/capa.sym} 660 -300 0 0 {name=CP1 m=2 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l_CP1_0 lab=hp1}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l_CP1_1 lab=vss}
C {devices/capa.sym} 660 -100 0 0 {name=CD1 m=2 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l_CD1_0 lab=hd1}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l_CD1_1 lab=vss}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l_RB1_0 lab=hp1}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l_RB1_1 lab=hd1}
C {devices/res.sym} 400 -100 0 0 {name=RHD1 value=mrcp1 m=8}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l_RHD1_0 lab=hd1}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l_RHD1_1 lab=leg1}
C {sky130_fd_pr/nfet_01v8.sym} 380 30 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 30 0 0 {name=l_MN1_0 lab=on1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MN1_1 lab=leg1}
C {devices/lab_pin.sym} 400 60 0 0 {name=l_MN1_2 lab=vss}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_MN1_3 lab=vss}
T {2x} 340 -320 0 0 0.15 0.15 {}
C {devices/res.sym} 800 -300 0 0 {name=RHP2 value=mrcp1 m=16}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l_RHP2_0 lab=pad}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l_RHP2_1 lab=hp2}
C {sky130_fd_pr/res_generic_po.sym} 800 -200 0 0 {name=RB2 W=1.6 L=23.36 model=res_generic_po spiceprefix=X mult=4}
C {devices/capa.sym} 1060 -300 0 0 {name=CP2 m=4 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 1060 -330 0 0 {name=l_CP2_0 lab=hp2}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l_CP2_1 lab=vss}
C {devices/capa.sym} 1060 -100 0 0 {name=CD2 m=4 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l_CD2_0 lab=hd2}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l_CD2_1 lab=vss}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l_RB2_0 lab=hp2}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l_RB2_1 lab=hd2}
C {devices/res.sym} 800 -100 0 0 {name=RHD2 value=mrcp1 m=16}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l_RHD2_0 lab=hd2}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l_RHD2_1 lab=leg2}
C {sky130_fd_pr/nfet_01v8.sym} 780 30 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 30 0 0 {name=l_MN2_0 lab=on2}
C {devices/lab_pin.sym} 800 0 0 0 {name=l_MN2_1 lab=leg2}
C {devices/lab_pin.sym} 800 60 0 0 {name=l_MN2_2 lab=vss}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_MN2_3 lab=vss}
T {4x} 740 -320 0 0 0.15 0.15 {}
C {devices/res.sym} 1200 -300 0 0 {name=RHP3 value=mrcp1 m=32}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l_RHP3_0 lab=pad}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l_RHP3_1 lab=hp3}
C {sky130_fd_pr/res_generic_po.sym} 1200 -200 0 0 {name=RB3 W=1.6 L=23.36 model=res_generic_po spiceprefix=X mult=8}
C {devices/capa.sym} 1460 -300 0 0 {name=CP3 m=8 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 1460 -330 0 0 {name=l_CP3_0 lab=hp3}
C {devices/lab_pin.sym} 1460 -270 0 0 {name=l_CP3_1 lab=vss}
C {devices/capa.sym} 1460 -100 0 0 {name=CD3 m=8 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 1460 -130 0 0 {name=l_CD3_0 lab=hd3}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l_CD3_1 lab=vss}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l_RB3_0 lab=hp3}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l_RB3_1 lab=hd3}
C {devices/res.sym} 1200 -100 0 0 {name=RHD3 value=mrcp1 m=32}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l_RHD3_0 lab=hd3}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l_RHD3_1 lab=leg3}
C {sky130_fd_pr/nfet_01v8.sym} 1180 30 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l_MN3_0 lab=on3}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l_MN3_1 lab=leg3}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l_MN3_2 lab=vss}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l_MN3_3 lab=vss}
T {8x} 1140 -320 0 0 0.15 0.15 {}
C {devices/res.sym} 1600 -300 0 0 {name=RHP4 value=mrcp1 m=64}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l_RHP4_0 lab=pad}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l_RHP4_1 lab=hp4}
C {sky130_fd_pr/res_generic_po.sym} 1600 -200 0 0 {name=RB4 W=1.6 L=23.36 model=res_generic_po spiceprefix=X mult=16}
C {devices/capa.sym} 1860 -300 0 0 {name=CP4 m=16 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 1860 -330 0 0 {name=l_CP4_0 lab=hp4}
C {devices/lab_pin.sym} 1860 -270 0 0 {name=l_CP4_1 lab=vss}
C {devices/capa.sym} 1860 -100 0 0 {name=CD4 m=16 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 1860 -130 0 0 {name=l_CD4_0 lab=hd4}
C {devices/lab_pin.sym} 1860 -70 0 0 {name=l_CD4_1 lab=vss}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l_RB4_0 lab=hp4}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l_RB4_1 lab=hd4}
C {devices/res.sym} 1600 -100 0 0 {name=RHD4 value=mrcp1 m=64}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l_RHD4_0 lab=hd4}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l_RHD4_1 lab=leg4}
C {sky130_fd_pr/nfet_01v8.sym} 1580 30 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l_MN4_0 lab=on4}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l_MN4_1 lab=leg4}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l_MN4_2 lab=vss}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l_MN4_3 lab=vss}
T {16x} 1540 -320 0 0 0.15 0.15 {}
C {devices/res.sym} 2000 -300 0 0 {name=RHP5 value=mrcp1 m=128}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l_RHP5_0 lab=pad}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l_RHP5_1 lab=hp5}
C {sky130_fd_pr/res_generic_po.sym} 2000 -200 0 0 {name=RB5 W=1.6 L=23.36 model=res_generic_po spiceprefix=X mult=32}
C {devices/capa.sym} 2260 -300 0 0 {name=CP5 m=32 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 2260 -330 0 0 {name=l_CP5_0 lab=hp5}
C {devices/lab_pin.sym} 2260 -270 0 0 {name=l_CP5_1 lab=vss}
C {devices/capa.sym} 2260 -100 0 0 {name=CD5 m=32 value="'0.5*(1.6*(23.36+0.66)*1.06e-16 + 2*(1.6+23.36+0.66)*5.04e-17)*sw_fox_poly_cap'"}
C {devices/lab_pin.sym} 2260 -130 0 0 {name=l_CD5_0 lab=hd5}
C {devices/lab_pin.sym} 2260 -70 0 0 {name=l_CD5_1 lab=vss}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l_RB5_0 lab=hp5}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l_RB5_1 lab=hd5}
C {devices/res.sym} 2000 -100 0 0 {name=RHD5 value=mrcp1 m=128}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=l_RHD5_0 lab=hd5}
C {devices/lab_pin.sym} 2000 -70 0 0 {name=l_RHD5_1 lab=leg5}
C {sky130_fd_pr/nfet_01v8.sym} 1980 30 0 0 {name=MN5 W=2 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l_MN5_0 lab=on5}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l_MN5_1 lab=leg5}
C {devices/lab_pin.sym} 2000 60 0 0 {name=l_MN5_2 lab=vss}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l_MN5_3 lab=vss}
T {32x} 1940 -320 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_on5 lab=on5}
C {devices/ipin.sym} -400 -260 0 0 {name=p_on4 lab=on4}
C {devices/ipin.sym} -400 -220 0 0 {name=p_on3 lab=on3}
C {devices/ipin.sym} -400 -180 0 0 {name=p_on2 lab=on2}
C {devices/ipin.sym} -400 -140 0 0 {name=p_on1 lab=on1}
C {devices/ipin.sym} -400 -100 0 0 {name=p_on0 lab=on0}
C {devices/iopin.sym} -400 -60 0 0 {name=p_pad lab=pad}
C {devices/iopin.sym} -400 -20 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p_vss lab=vss}
