capacitance on VCTRL in a byte lane at the lock point
.include @HEADER@
.include @CELLS@
.include @LEVELS@

* SUPPLY AND VCTRL
vsupply vdd 0 {vdd}
vhold vctrl 0 dc @VCTRL@ ac 1

* VCTRL LOADS OF A BYTE LANE
* The DLL with its pump idle at code 0, and eight slaved lines with their padding cells. The
* clock inputs are held low.
xdll 0 0 0 0 0 0 0 dll_pd dll_pd3 vctrl vbp vdd 0 dll
xtaps0 0 vctrl vbp a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 vdd 0 fradq_taps
xtaps1 0 vctrl vbp b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 fradq_taps
xtaps2 0 vctrl vbp c0_ c1_ c2_ c3_ c4_ c5_ c6_ c7_ c8_ c9_ c10_ c11_ c12_ c13_ c14_ vdd 0 fradq_taps
xtaps3 0 vctrl vbp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdd 0 fradq_taps
xtaps4 0 vctrl vbp e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 vdd 0 fradq_taps
xtaps5 0 vctrl vbp f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vdd 0 fradq_taps
xtaps6 0 vctrl vbp g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 vdd 0 fradq_taps
xtaps7 0 vctrl vbp h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 vdd 0 fradq_taps

.control
set num_threads=1
op
ac lin 1 @HZ@ @HZ@
let vctrl_load = imag(i(vhold))
print vctrl_load
rusage all
.endc
.end
