v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RB L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_RB_0 lab=bias}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_RB_1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_RB_2 lab=vss}
T {about 50 uA reference} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MNB_0 lab=bias}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l_MNB_1 lab=bias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l_MNB_2 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l_MNB_3 lab=vss}
T {long L, tails mirror it 3:1} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNAp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MNAp_0 lab=inp}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MNAp_1 lab=a_mirror}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MNAp_2 lab=a_tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MNAp_3 lab=vss}
T {wide pair, the input is near 0.7 VDD} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNAm W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_MNAm_0 lab=inn}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MNAm_1 lab=amp_t}
C {devices/lab_pin.sym} 920 30 0 0 {name=l_MNAm_2 lab=a_tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l_MNAm_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPAd W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MPAd_0 lab=a_mirror}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MPAd_1 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MPAd_2 lab=a_mirror}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MPAd_3 lab=vdd}
T {mirror load} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPAo W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_MPAo_0 lab=a_mirror}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l_MPAo_1 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l_MPAo_2 lab=amp_t}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_MPAo_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNAt W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MNAt_0 lab=bias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MNAt_1 lab=a_tail}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_MNAt_2 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l_MNAt_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNBp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l_MNBp_0 lab=inn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_MNBp_1 lab=b_mirror}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MNBp_2 lab=b_tail}
C {devices/lab_pin.sym} 320 260 0 0 {name=l_MNBp_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNBm W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 260 0 0 {name=l_MNBm_0 lab=inp}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MNBm_1 lab=amp_c}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MNBm_2 lab=b_tail}
C {devices/lab_pin.sym} 620 260 0 0 {name=l_MNBm_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPBd W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l_MPBd_0 lab=b_mirror}
C {devices/lab_pin.sym} 920 230 0 0 {name=l_MPBd_1 lab=vdd}
C {devices/lab_pin.sym} 920 290 0 0 {name=l_MPBd_2 lab=b_mirror}
C {devices/lab_pin.sym} 920 260 0 0 {name=l_MPBd_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPBo W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l_MPBo_0 lab=b_mirror}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MPBo_1 lab=vdd}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_MPBo_2 lab=amp_c}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l_MPBo_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNBt W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l_MNBt_0 lab=bias}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l_MNBt_1 lab=b_tail}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l_MNBt_2 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l_MNBt_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MNT_0 lab=amp_t}
C {devices/lab_pin.sym} 20 490 0 0 {name=l_MNT_1 lab=stage_c}
C {devices/lab_pin.sym} 20 550 0 0 {name=l_MNT_2 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l_MNT_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPT W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MPT_0 lab=amp_t}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MPT_1 lab=vdd}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MPT_2 lab=stage_c}
C {devices/lab_pin.sym} 320 520 0 0 {name=l_MPT_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_MNC_0 lab=amp_c}
C {devices/lab_pin.sym} 620 490 0 0 {name=l_MNC_1 lab=stage_t}
C {devices/lab_pin.sym} 620 550 0 0 {name=l_MNC_2 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l_MNC_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPC W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 520 0 0 {name=l_MPC_0 lab=amp_c}
C {devices/lab_pin.sym} 920 490 0 0 {name=l_MPC_1 lab=vdd}
C {devices/lab_pin.sym} 920 550 0 0 {name=l_MPC_2 lab=stage_t}
C {devices/lab_pin.sym} 920 520 0 0 {name=l_MPC_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNXT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MNXT_0 lab=stage_t}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l_MNXT_1 lab=stage_c}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l_MNXT_2 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l_MNXT_3 lab=vss}
T {cross-coupled pair, minimum so it only aligns} 1240 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MPXT W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l_MPXT_0 lab=stage_t}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l_MPXT_1 lab=vdd}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l_MPXT_2 lab=stage_c}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l_MPXT_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNXC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_MNXC_0 lab=stage_c}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_MNXC_1 lab=stage_t}
C {devices/lab_pin.sym} 20 810 0 0 {name=l_MNXC_2 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_MNXC_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPXC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 780 0 0 {name=l_MPXC_0 lab=stage_c}
C {devices/lab_pin.sym} 320 750 0 0 {name=l_MPXC_1 lab=vdd}
C {devices/lab_pin.sym} 320 810 0 0 {name=l_MPXC_2 lab=stage_t}
C {devices/lab_pin.sym} 320 780 0 0 {name=l_MPXC_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNO W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 780 0 0 {name=l_MNO_0 lab=stage_c}
C {devices/lab_pin.sym} 620 750 0 0 {name=l_MNO_1 lab=out}
C {devices/lab_pin.sym} 620 810 0 0 {name=l_MNO_2 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l_MNO_3 lab=vss}
T {2x output into ckbuf} 640 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPO W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 780 0 0 {name=l_MPO_0 lab=stage_c}
C {devices/lab_pin.sym} 920 750 0 0 {name=l_MPO_1 lab=vdd}
C {devices/lab_pin.sym} 920 810 0 0 {name=l_MPO_2 lab=out}
C {devices/lab_pin.sym} 920 780 0 0 {name=l_MPO_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MND W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l_MND_0 lab=stage_t}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l_MND_1 lab=dummy}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l_MND_2 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l_MND_3 lab=vss}
T {dummy so both paths carry one load} 1240 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=MPD W=2.6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l_MPD_0 lab=stage_t}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l_MPD_1 lab=vdd}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l_MPD_2 lab=dummy}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l_MPD_3 lab=vdd}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
