.subckt line15 ckin vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss

* CELLS
xcell0 ckin out0 t0 vctrl vbp vdd vss dlycell
xcell1 out0 out1 t1 vctrl vbp vdd vss dlycell
xcell2 out1 out2 t2 vctrl vbp vdd vss dlycell
xcell3 out2 out3 t3 vctrl vbp vdd vss dlycell
xcell4 out3 out4 t4 vctrl vbp vdd vss dlycell
xcell5 out4 out5 t5 vctrl vbp vdd vss dlycell
xcell6 out5 out6 t6 vctrl vbp vdd vss dlycell
xcell7 out6 out7 t7 vctrl vbp vdd vss dlycell
xcell8 out7 out8 t8 vctrl vbp vdd vss dlycell
xcell9 out8 out9 t9 vctrl vbp vdd vss dlycell
xcell10 out9 out10 t10 vctrl vbp vdd vss dlycell
xcell11 out10 out11 t11 vctrl vbp vdd vss dlycell
xcell12 out11 out12 t12 vctrl vbp vdd vss dlycell
xcell13 out12 out13 t13 vctrl vbp vdd vss dlycell
xcell14 out13 out14 t14 vctrl vbp vdd vss dlycell
* Gives tap 14 the same load as the others.
xdummy out14 outdummy tapdummy vctrl vbp vdd vss dlycell

* WIRES
Cwt0 t0 vss 15f $ wire estimate
Cwt1 t1 vss 15f $ wire estimate
Cwt2 t2 vss 15f $ wire estimate
Cwt3 t3 vss 15f $ wire estimate
Cwt4 t4 vss 15f $ wire estimate
Cwt5 t5 vss 15f $ wire estimate
Cwt6 t6 vss 15f $ wire estimate
Cwt7 t7 vss 15f $ wire estimate
Cwt8 t8 vss 15f $ wire estimate
Cwt9 t9 vss 15f $ wire estimate
Cwt10 t10 vss 15f $ wire estimate
Cwt11 t11 vss 15f $ wire estimate
Cwt12 t12 vss 15f $ wire estimate
Cwt13 t13 vss 15f $ wire estimate
Cwt14 t14 vss 15f $ wire estimate
Cwvc vctrl vss 30f $ wire estimate
Cwvb vbp vss 30f $ wire estimate

.ends line15
