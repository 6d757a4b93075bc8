* COMMON CLOCK DIVIDER
* Two Johnson counters on ck1g, so ck250 and ck125 rise on the same ck1g edge.
* The first rising edge of both follows the first ck1g rising edge after rst falls.
.subckt ckdiv ck1g rst ck250 ck125 vdd vss

* DIVIDE BY 4
Xq250a q250b_b ck1g rst q250a q250a_b vdd vss dffr
Xq250b q250a ck1g rst q250b q250b_b vdd vss dffr

* DIVIDE BY 8
Xq125a q125d_b ck1g rst q125a q125a_b vdd vss dffr
Xq125b q125a ck1g rst q125b q125b_b vdd vss dffr
Xq125c q125b ck1g rst q125c q125c_b vdd vss dffr
Xq125d q125c ck1g rst q125d q125d_b vdd vss dffr

* OUTPUT DRIVERS
* q250a and q125a carry the same flop and driver load, so the two clocks keep their edges together.
Xdrv250a q250a ck250_b vdd vss inv1
Xdrv250b ck250_b ck250 vdd vss inv4
Xdrv125a q125a ck125_b vdd vss inv1
Xdrv125b ck125_b ck125 vdd vss inv4
Cw_ck250 ck250 vss 20f $ wire estimate
Cw_ck125 ck125 vss 20f $ wire estimate
.ends
