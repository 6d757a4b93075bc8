* SELECT REGISTER
* One tap of the one-hot register. The enables of a step up are made one clock apart:
* grow copies the lower neighbour in (make), clear drops this tap when the upper one is on
* (break), and the mirror pair serves a step down.
.subckt mux15_tap tap below above grow_up grow_dn clear_up clear_dn rclk rst sel gclk vdd vss
Xclear_up_nand clear_up above keep_up vdd vss nand2
Xclear_dn_nand clear_dn below keep_dn vdd vss nand2
Xkeep_nand keep_up keep_dn cleared vdd vss nand2
Xkeep_nor sel_b cleared keep vdd vss nor2
Xgrow_up_nand grow_up below from_below vdd vss nand2
Xgrow_dn_nand grow_dn above from_above vdd vss nand2
Xgrow_nand from_below from_above grown vdd vss nand2
Xnext_nor keep grown next_b vdd vss nor2
Xnext_inv next_b next vdd vss inv1
Xsel_ff next rclk rst sel sel_b vdd vss dffr
Xgate tap sel gclk vdd vss clkgate
.ends

* Same tap with a set flop, for the tap that reset selects.
.subckt mux15_tap_set tap below above grow_up grow_dn clear_up clear_dn rclk rst sel gclk vdd vss
Xclear_up_nand clear_up above keep_up vdd vss nand2
Xclear_dn_nand clear_dn below keep_dn vdd vss nand2
Xkeep_nand keep_up keep_dn cleared vdd vss nand2
Xkeep_nor sel_b cleared keep vdd vss nor2
Xgrow_up_nand grow_up below from_below vdd vss nand2
Xgrow_dn_nand grow_dn above from_above vdd vss nand2
Xgrow_nand from_below from_above grown vdd vss nand2
Xnext_nor keep grown next_b vdd vss nor2
Xnext_inv next_b next vdd vss inv1
Xsel_ff next rclk rst sel sel_b vdd vss dffs
Xgate tap sel gclk vdd vss clkgate
.ends

* REQUEST CONTROL
* up and dn come from the CK250 logic and are taken on the mux's own clock by two flops.
* The third flop of each chain turns the synchronised level into a one-cycle make pulse,
* and a fourth delays it by one cycle into the break pulse.
* A down break that meets an up break is dropped. Together they would clear every tap and
* stop the register clock, while an up break alone always keeps the top tap.
.subckt mux15_ctl up dn rclk rst grow_up grow_dn clear_up clear_dn vdd vss
Xup_sync1 up rclk rst up1 up1_b vdd vss dffr
Xup_sync2 up1 rclk rst up2 up2_b vdd vss dffr
Xup_last up2 rclk rst up3 up3_b vdd vss dffr
Xup_make up2_b up3 make_up vdd vss nor2
Xup_break make_up rclk rst break_up break_up_q_b vdd vss dffr

Xdn_sync1 dn rclk rst dn1 dn1_b vdd vss dffr
Xdn_sync2 dn1 rclk rst dn2 dn2_b vdd vss dffr
Xdn_last dn2 rclk rst dn3 dn3_b vdd vss dffr
Xdn_make dn2_b dn3 make_dn vdd vss nor2
Xdn_break make_dn rclk rst break_dn_raw break_dn_raw_b vdd vss dffr
Xdn_block break_dn_raw_b break_up break_dn vdd vss nor2

* drivers for the fifteen taps
Xgrow_up_inv1 make_up make_up_b vdd vss inv1
Xgrow_up_inv4 make_up_b grow_up vdd vss inv4
Xgrow_dn_inv1 make_dn make_dn_b vdd vss inv1
Xgrow_dn_inv4 make_dn_b grow_dn vdd vss inv4
Xclear_up_inv1 break_up break_up_b vdd vss inv1
Xclear_up_inv4 break_up_b clear_up vdd vss inv4
Xclear_dn_inv1 break_dn break_dn_b vdd vss inv1
Xclear_dn_inv4 break_dn_b clear_dn vdd vss inv4
Cw_grow_up grow_up vss 8f   $ wire estimate
Cw_grow_dn grow_dn vss 8f   $ wire estimate
Cw_clear_up clear_up vss 8f $ wire estimate
Cw_clear_dn clear_dn vss 8f $ wire estimate
.ends

* OR TREE
* Every tap passes the same four gates and two inverters, so the data and edge muxes match.
* The unpaired tap 14 takes a NOR with one input tied low to keep the stage count.
.subckt mux15_tree g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 out rclk vdd vss
Xa0 g0 g1 a0 vdd vss nor2
Xa1 g2 g3 a1 vdd vss nor2
Xa2 g4 g5 a2 vdd vss nor2
Xa3 g6 g7 a3 vdd vss nor2
Xa4 g8 g9 a4 vdd vss nor2
Xa5 g10 g11 a5 vdd vss nor2
Xa6 g12 g13 a6 vdd vss nor2
Xa7 g14 vss a7 vdd vss nor2
Xb0 a0 a1 b0 vdd vss nand2
Xb1 a2 a3 b1 vdd vss nand2
Xb2 a4 a5 b2 vdd vss nand2
Xb3 a6 a7 b3 vdd vss nand2
Xc0 b0 b1 c0 vdd vss nor2
Xc1 b2 b3 c1 vdd vss nor2
Xd0 c0 c1 any vdd vss nand2
Cw_b0 b0 vss 3f $ wire estimate
Cw_b1 b1 vss 3f $ wire estimate
Cw_b2 b2 vss 3f $ wire estimate
Cw_b3 b3 vss 3f $ wire estimate
Cw_c0 c0 vss 5f $ wire estimate
Cw_c1 c1 vss 5f $ wire estimate

* output and register clock
Xout1 any any_b vdd vss inv1
Xout4 any_b out vdd vss inv4
Xclk1 any rclk_b vdd vss inv1
Xclk4 rclk_b rclk vdd vss inv4
Cw_rclk rclk vss 12f $ wire estimate
.ends

* TAP MUXES
* The register runs on the mux's own output and needs no other clock. The tap that reset
* selects keeps its enable on while rst is high, so the clock starts under reset.
* The select flops change a mux delay plus a clock to q after the reference tap, which leaves
* little margin to the neighbouring tap edges at tt and ss_hot (design note "Enable timing
* of the tap mux at the slow corner").
.subckt mux15_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 up dn rst out vdd vss
Xctl up dn rclk rst gu gd cu cd vdd vss mux15_ctl
Xs0 t0 vss s1 gu gd cu cd rclk rst s0 g0 vdd vss mux15_tap
Xs1 t1 s0 s2 gu gd cu cd rclk rst s1 g1 vdd vss mux15_tap
Xs2 t2 s1 s3 gu gd cu cd rclk rst s2 g2 vdd vss mux15_tap
Xs3 t3 s2 s4 gu gd cu cd rclk rst s3 g3 vdd vss mux15_tap
Xs4 t4 s3 s5 gu gd cu cd rclk rst s4 g4 vdd vss mux15_tap
Xs5 t5 s4 s6 gu gd cu cd rclk rst s5 g5 vdd vss mux15_tap
Xs6 t6 s5 s7 gu gd cu cd rclk rst s6 g6 vdd vss mux15_tap
Xs7 t7 s6 s8 gu gd cu cd rclk rst s7 g7 vdd vss mux15_tap
Xs8 t8 s7 s9 gu gd cu cd rclk rst s8 g8 vdd vss mux15_tap
Xs9 t9 s8 s10 gu gd cu cd rclk rst s9 g9 vdd vss mux15_tap_set
Xs10 t10 s9 s11 gu gd cu cd rclk rst s10 g10 vdd vss mux15_tap
Xs11 t11 s10 s12 gu gd cu cd rclk rst s11 g11 vdd vss mux15_tap
Xs12 t12 s11 s13 gu gd cu cd rclk rst s12 g12 vdd vss mux15_tap
Xs13 t13 s12 s14 gu gd cu cd rclk rst s13 g13 vdd vss mux15_tap
Xs14 t14 s13 vss gu gd cu cd rclk rst s14 g14 vdd vss mux15_tap
Xtree g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 out rclk vdd vss mux15_tree
.ends

.subckt mux15_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 up dn rst out vdd vss
Xctl up dn rclk rst gu gd cu cd vdd vss mux15_ctl
Xs0 t0 vss s1 gu gd cu cd rclk rst s0 g0 vdd vss mux15_tap
Xs1 t1 s0 s2 gu gd cu cd rclk rst s1 g1 vdd vss mux15_tap
Xs2 t2 s1 s3 gu gd cu cd rclk rst s2 g2 vdd vss mux15_tap
Xs3 t3 s2 s4 gu gd cu cd rclk rst s3 g3 vdd vss mux15_tap
Xs4 t4 s3 s5 gu gd cu cd rclk rst s4 g4 vdd vss mux15_tap
Xs5 t5 s4 s6 gu gd cu cd rclk rst s5 g5 vdd vss mux15_tap_set
Xs6 t6 s5 s7 gu gd cu cd rclk rst s6 g6 vdd vss mux15_tap
Xs7 t7 s6 s8 gu gd cu cd rclk rst s7 g7 vdd vss mux15_tap
Xs8 t8 s7 s9 gu gd cu cd rclk rst s8 g8 vdd vss mux15_tap
Xs9 t9 s8 s10 gu gd cu cd rclk rst s9 g9 vdd vss mux15_tap
Xs10 t10 s9 s11 gu gd cu cd rclk rst s10 g10 vdd vss mux15_tap
Xs11 t11 s10 s12 gu gd cu cd rclk rst s11 g11 vdd vss mux15_tap
Xs12 t12 s11 s13 gu gd cu cd rclk rst s12 g12 vdd vss mux15_tap
Xs13 t13 s12 s14 gu gd cu cd rclk rst s13 g13 vdd vss mux15_tap
Xs14 t14 s13 vss gu gd cu cd rclk rst s14 g14 vdd vss mux15_tap
Xtree g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 out rclk vdd vss mux15_tree
.ends
