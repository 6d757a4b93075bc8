* TAP MUX
* Each tap takes its own enable on its own rising edge and hands it to its gate while it is
* low, so the enables may change at any phase of CK250. Every tap passes the same gates to out,
* and tap 14 shares its first NAND with a tied-high input.
.subckt mux15 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 out vdd vss

* gates
Xg0 t0 e0 g0 vdd vss tapgate
Xg1 t1 e1 g1 vdd vss tapgate
Xg2 t2 e2 g2 vdd vss tapgate
Xg3 t3 e3 g3 vdd vss tapgate
Xg4 t4 e4 g4 vdd vss tapgate
Xg5 t5 e5 g5 vdd vss tapgate
Xg6 t6 e6 g6 vdd vss tapgate
Xg7 t7 e7 g7 vdd vss tapgate
Xg8 t8 e8 g8 vdd vss tapgate
Xg9 t9 e9 g9 vdd vss tapgate
Xg10 t10 e10 g10 vdd vss tapgate
Xg11 t11 e11 g11 vdd vss tapgate
Xg12 t12 e12 g12 vdd vss tapgate
Xg13 t13 e13 g13 vdd vss tapgate
Xg14 t14 e14 g14 vdd vss tapgate

* tree
Xa0 g0 g1 a0 vdd vss nand2
Xa1 g2 g3 a1 vdd vss nand2
Xa2 g4 g5 a2 vdd vss nand2
Xa3 g6 g7 a3 vdd vss nand2
Xa4 g8 g9 a4 vdd vss nand2
Xa5 g10 g11 a5 vdd vss nand2
Xa6 g12 g13 a6 vdd vss nand2
Xa7 g14 vdd a7 vdd vss nand2
Xb0 a0 a1 b0 vdd vss nor2
Xb1 a2 a3 b1 vdd vss nor2
Xb2 a4 a5 b2 vdd vss nor2
Xb3 a6 a7 b3 vdd vss nor2
Xc0 b0 b1 c0 vdd vss nand2
Xc1 b2 b3 c1 vdd vss nand2
Xd0 c0 c1 any_b vdd vss nor2
Cw_b0 b0 vss 3f $ wire estimate
Cw_b1 b1 vss 3f $ wire estimate
Cw_b2 b2 vss 3f $ wire estimate
Cw_b3 b3 vss 3f $ wire estimate
Cw_c0 c0 vss 5f $ wire estimate
Cw_c1 c1 vss 5f $ wire estimate
Cw_any any_b vss 3f $ wire estimate

* output
* Three stages from the last NOR to a sampler and two deserialisers (about 170 fF).
Xout1 any_b out1 vdd vss inv1
Xout2 out1 out2_b vdd vss inv4
Xout3a out2_b out vdd vss inv4
Xout3b out2_b out vdd vss inv4
Xout3c out2_b out vdd vss inv4
.ends
