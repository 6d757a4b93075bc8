* COMMON CLOCK DIVIDER
* Both clocks come from flops on ck1g that toggle on the same edge, so ck250 and ck125 rise
* together. The first rising edge of both follows the first ck1g rising edge after rst falls.
.subckt ckdiv ck1g rst ck250 ck125 vdd vss

* DIVIDE BY 4
Xq250a q250b_b ck1g rst q250a vdd vss dffrq
Xq250b q250a ck1g rst q250b vdd vss dffrq
Xq250b_inv q250b q250b_b vdd vss inv1

* DIVIDE BY 8
* q125 toggles on the edge that takes the divide by 4 out of its all-zero state.
Xwrap q250a q250b wrap vdd vss nor2
Xq125_inv q125 q125_b vdd vss inv1
Xq125_next q125 q125_b wrap q125_next vdd vss mux2
Xq125 q125_next ck1g rst q125 vdd vss dffrq

* OUTPUT DRIVERS
Xdrv250a q250a ck250_b vdd vss inv1
Xdrv250b ck250_b ck250 vdd vss inv4
Xdrv125a q125 ck125_b vdd vss inv1
Xdrv125b ck125_b ck125 vdd vss inv4
Cw_ck250 ck250 vss 20f $ wire estimate
Cw_ck125 ck125 vss 20f $ wire estimate
.ends
