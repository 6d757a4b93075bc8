.subckt dll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd vss

* MASTER LINE
xcell0 ckin out0 tap0 vctrl vbp vdd vss dlycell
xcell1 out0 out1 tap1 vctrl vbp vdd vss dlycell
xcell2 out1 out2 tap2 vctrl vbp vdd vss dlycell
xcell3 out2 out3 tap3 vctrl vbp vdd vss dlycell
xcell4 out3 out4 tap4 vctrl vbp vdd vss dlycell
xcell5 out4 out5 tap5 vctrl vbp vdd vss dlycell
xcell6 out5 out6 tap6 vctrl vbp vdd vss dlycell
xcell7 out6 out7 tap7 vctrl vbp vdd vss dlycell
xcell8 out7 out8 tap8 vctrl vbp vdd vss dlycell
xcell9 out8 out9 tap9 vctrl vbp vdd vss dlycell

* DETECTORS
* pd high: tap 8 is already high at the tap 0 edge, so the line is early
xpd tap8 tap0 rst pd vdd vss bbpd
xpd3 tap3 tap0 rst pd3raw vdd vss bbpd
* slow high: tap 0 has fallen by the tap 3 edge, so the line is longer than 8/3 of tap 0's
* high time plus the inverter, about 1.35 UI; the pump then stops sinking and sources instead.
xtap0b tap0 tap0b vdd vss inv1
xslow tap0b tap3 rst slow vdd vss bbpd
* pd3 out: high for a line held at the floor too, so the logic's tap-3 check fails such a loop.
xpd3nor pd3raw slow pd3b vdd vss nor2
xpd3inv pd3b pd3 vdd vss inv1
* Tap 8 carries three flip-flop input loads, as tap 0 does.
xload8a tap8 load8a vdd vss inv1
xload8b tap8 load8b vdd vss inv1

* LOOP
xbias vctrl vbp vdd vss dllbias
xpump pd slow force_slow c3 c2 c1 c0 vctrl vdd vss dllcp
xfilter vctrl vss dllcap
xstart rst vctrl vdd vss dllstart

* WIRES
Cw0 tap0 vss 5f $ wire estimate
Cw3 tap3 vss 5f $ wire estimate
Cw8 tap8 vss 5f $ wire estimate
Cwpd pd vss 5f $ wire estimate
Cwslow slow vss 5f $ wire estimate
Cwvc vctrl vss 20f $ wire estimate
Cwvb vbp vss 20f $ wire estimate

.ends dll
