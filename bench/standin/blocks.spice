* DIGITAL PRIMITIVES
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model sa_dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model sa_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sa_and d_and(rise_delay=10p fall_delay=10p)
.model sa_or d_or(rise_delay=10p fall_delay=10p)
.model sa_xor d_xor(rise_delay=10p fall_delay=10p)
.model sa_cell d_buffer(rise_delay=125p fall_delay=125p)
.model sa_rx d_buffer(rise_delay=120p fall_delay=120p)
.model sa_buf d_buffer(rise_delay=80p fall_delay=80p)
.model sa_mux d_buffer(rise_delay=150p fall_delay=150p)

* PADS AND TERMINATION
.subckt padesd pad vdd vss
cpad pad vss 150f
.ends
.subckt rterm pad en vdd vss
bterm vdd pad i = (v(vdd) - v(pad)) / 60 * (v(en, vss) > v(vdd, vss) / 2 ? 1 : 0)
.ends

* VREF
.subckt vrefladder c5 c4 c3 c2 c1 c0 vref vdd vss
bcode code vss v = (v(c0, vss) > v(vdd, vss) / 2 ? 1 : 0) + (v(c1, vss) > v(vdd, vss) / 2 ? 2 : 0) + (v(c2, vss) > v(vdd, vss) / 2 ? 4 : 0) + (v(c3, vss) > v(vdd, vss) / 2 ? 8 : 0) + (v(c4, vss) > v(vdd, vss) / 2 ? 16 : 0) + (v(c5, vss) > v(vdd, vss) / 2 ? 32 : 0)
bref open vss v = v(vdd, vss) * (0.5 + 0.35 * v(code, vss) / 63)
rout open vref 2k
.ends
.subckt vreffilt in out vdd vss
rfilt in out 2k
cfilt out vss 2p
.ends

* SAMPLER
.subckt sampler in ref clk q qb vdd vss
bcmp cmp vss v = v(in) > v(ref) ? v(vdd, vss) : 0
ccmp cmp vss 1f
cclk clk vss 2f
abridge [cmp clk] [cmpd clkd] sa_adc
aflop cmpd clkd NULL NULL qd qbd sa_dff
aout [qd qbd] [q qb] sa_dac
.ends

* CLOCK PATH
.subckt clkrx inp inn out vdd vss
bdiff diff vss v = v(inp) > v(inn) ? v(vdd, vss) : 0
cdiff diff vss 1f
abridge [diff] [diffd] sa_adc
adelay diffd outd sa_rx
aout [outd] [out] sa_dac
.ends
.subckt ckbuf in out vdd vss
abridge [in] [ind] sa_adc
adelay ind outd sa_buf
aout [outd] [out] sa_dac
.ends
.subckt dlycell in out tap vctrl vbp vdd vss
abridge [in] [ind] sa_adc
adelay ind outd sa_cell
aout [outd outd] [out tap] sa_dac
.ends

* DLL HELD AT LOCK
.subckt dll ckin rst force_slow c3 c2 c1 c0 pd pd3 vctrl vbp vdd vss
vlock open vss 1.0
rlock open vctrl 10k
cvctrl vctrl vss 1p
rbias vbp vss 10k
rpd pd vdd 1k
rpd3 pd3 vdd 1k
.ends
.subckt line15 ckin vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss
abridge [ckin] [c0] sa_adc
adelay0 c0 c1 sa_cell
adelay1 c1 c2 sa_cell
adelay2 c2 c3 sa_cell
adelay3 c3 c4 sa_cell
adelay4 c4 c5 sa_cell
adelay5 c5 c6 sa_cell
adelay6 c6 c7 sa_cell
adelay7 c7 c8 sa_cell
adelay8 c8 c9 sa_cell
adelay9 c9 c10 sa_cell
adelay10 c10 c11 sa_cell
adelay11 c11 c12 sa_cell
adelay12 c12 c13 sa_cell
adelay13 c13 c14 sa_cell
adelay14 c14 c15 sa_cell
aout [c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14] sa_dac
.ends

* TAP MUX
* The selection is a voltage that each request of the bench's 8 ns length moves by one tap.
.subckt mux15_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 up dn rst out vdd vss
bstep vss sel i = (v(up, vss) > v(vdd, vss) / 2 ? 125u : 0) - (v(dn, vss) > v(vdd, vss) / 2 ? 125u : 0) + (v(rst, vss) > v(vdd, vss) / 2 ? (9 - v(sel, vss)) * 1m : 0)
csel sel vss 1p
rsel sel vss 1g
bpick pick vss v = v(t0, vss) * (abs(v(sel, vss) - 0) < 0.5 ? 1 : 0) + v(t1, vss) * (abs(v(sel, vss) - 1) < 0.5 ? 1 : 0) + v(t2, vss) * (abs(v(sel, vss) - 2) < 0.5 ? 1 : 0) + v(t3, vss) * (abs(v(sel, vss) - 3) < 0.5 ? 1 : 0) + v(t4, vss) * (abs(v(sel, vss) - 4) < 0.5 ? 1 : 0) + v(t5, vss) * (abs(v(sel, vss) - 5) < 0.5 ? 1 : 0) + v(t6, vss) * (abs(v(sel, vss) - 6) < 0.5 ? 1 : 0) + v(t7, vss) * (abs(v(sel, vss) - 7) < 0.5 ? 1 : 0) + v(t8, vss) * (abs(v(sel, vss) - 8) < 0.5 ? 1 : 0) + v(t9, vss) * (abs(v(sel, vss) - 9) < 0.5 ? 1 : 0) + v(t10, vss) * (abs(v(sel, vss) - 10) < 0.5 ? 1 : 0) + v(t11, vss) * (abs(v(sel, vss) - 11) < 0.5 ? 1 : 0) + v(t12, vss) * (abs(v(sel, vss) - 12) < 0.5 ? 1 : 0) + v(t13, vss) * (abs(v(sel, vss) - 13) < 0.5 ? 1 : 0) + v(t14, vss) * (abs(v(sel, vss) - 14) < 0.5 ? 1 : 0)
cpick pick vss 1f
abridge [pick] [pickd] sa_adc
adelay pickd outd sa_mux
aout [outd] [out] sa_dac
.ends
.subckt mux15_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 up dn rst out vdd vss
bstep vss sel i = (v(up, vss) > v(vdd, vss) / 2 ? 125u : 0) - (v(dn, vss) > v(vdd, vss) / 2 ? 125u : 0) + (v(rst, vss) > v(vdd, vss) / 2 ? (5 - v(sel, vss)) * 1m : 0)
csel sel vss 1p
rsel sel vss 1g
bpick pick vss v = v(t0, vss) * (abs(v(sel, vss) - 0) < 0.5 ? 1 : 0) + v(t1, vss) * (abs(v(sel, vss) - 1) < 0.5 ? 1 : 0) + v(t2, vss) * (abs(v(sel, vss) - 2) < 0.5 ? 1 : 0) + v(t3, vss) * (abs(v(sel, vss) - 3) < 0.5 ? 1 : 0) + v(t4, vss) * (abs(v(sel, vss) - 4) < 0.5 ? 1 : 0) + v(t5, vss) * (abs(v(sel, vss) - 5) < 0.5 ? 1 : 0) + v(t6, vss) * (abs(v(sel, vss) - 6) < 0.5 ? 1 : 0) + v(t7, vss) * (abs(v(sel, vss) - 7) < 0.5 ? 1 : 0) + v(t8, vss) * (abs(v(sel, vss) - 8) < 0.5 ? 1 : 0) + v(t9, vss) * (abs(v(sel, vss) - 9) < 0.5 ? 1 : 0) + v(t10, vss) * (abs(v(sel, vss) - 10) < 0.5 ? 1 : 0) + v(t11, vss) * (abs(v(sel, vss) - 11) < 0.5 ? 1 : 0) + v(t12, vss) * (abs(v(sel, vss) - 12) < 0.5 ? 1 : 0) + v(t13, vss) * (abs(v(sel, vss) - 13) < 0.5 ? 1 : 0) + v(t14, vss) * (abs(v(sel, vss) - 14) < 0.5 ? 1 : 0)
cpick pick vss 1f
abridge [pick] [pickd] sa_adc
adelay pickd outd sa_mux
aout [outd] [out] sa_dac
.ends

* DESERIALISER
.subckt deser4 d sck ck250 rst q0 q1 q2 q3 vdd vss
abridge [d sck ck250 rst] [dd sckd ckd rstd] sa_adc
as0 dd sckd NULL NULL s0 NULL sa_dff
as1 s0 sckd NULL NULL s1 NULL sa_dff
as2 s1 sckd NULL NULL s2 NULL sa_dff
as3 s2 sckd NULL NULL s3 NULL sa_dff
acount0 count0b sckd NULL rstd count0 count0b sa_dff
anext [count1 count0] next1 sa_xor
acount1 next1 sckd NULL rstd count1 count1b sa_dff
.model sa_late d_buffer(rise_delay=200p fall_delay=200p)
alate count1 wclk sa_late
aw0 s3 wclk NULL NULL w0 NULL sa_dff
aq0 w0 ckd NULL NULL qd0 NULL sa_dff
aw1 s2 wclk NULL NULL w1 NULL sa_dff
aq1 w1 ckd NULL NULL qd1 NULL sa_dff
aw2 s1 wclk NULL NULL w2 NULL sa_dff
aq2 w2 ckd NULL NULL qd2 NULL sa_dff
aw3 s0 wclk NULL NULL w3 NULL sa_dff
aq3 w3 ckd NULL NULL qd3 NULL sa_dff
aout [qd0 qd1 qd2 qd3] [q0 q1 q2 q3] sa_dac
.ends
.subckt deser4e d sck ck250 rst q0 q1 q2 q3 vdd vss
xword d sck ck250 rst q0 q1 q2 q3 vdd vss deser4
.ends

* DIVIDERS
.subckt ckdiv ck1g rst ck250 ck125 vdd vss
abridge [ck1g rst] [ckd rstd] sa_adc
ahalf halfb ckd NULL rstd half halfb sa_dff
aquarter quarterb halfb NULL rstd quarter quarterb sa_dff
aeighth eighthb quarterb NULL rstd eighth eighthb sa_dff
aout [quarter eighth] [ck250 ck125] sa_dac
.ends

* SERIALISER
.subckt ser4 ck1g ck250 d0 d1 d2 d3 rst out vdd vss
abridge [ck1g ck250 d0 d1 d2 d3] [ckd wd dd0 dd1 dd2 dd3] sa_adc
aseen wd ckd NULL NULL seen NULL sa_dff
aold seen ckd NULL NULL old oldb sa_dff
aedge [seen oldb] load sa_and
aloadb load loadb sa_inv
anew0 [load dd0] new0 sa_and
ashift0 [loadb s1] shift0 sa_and
anext0 [new0 shift0] next0 sa_or
as0 next0 ckd NULL NULL s0 NULL sa_dff
anew1 [load dd1] new1 sa_and
ashift1 [loadb s2] shift1 sa_and
anext1 [new1 shift1] next1 sa_or
as1 next1 ckd NULL NULL s1 NULL sa_dff
anew2 [load dd2] new2 sa_and
ashift2 [loadb s3] shift2 sa_and
anext2 [new2 shift2] next2 sa_or
as2 next2 ckd NULL NULL s2 NULL sa_dff
anew3 [load dd3] new3 sa_and
as3 new3 ckd NULL NULL s3 NULL sa_dff
aout [s0] [out] sa_dac
.ends

* DRIVER
* Pull-down and pull-up conductances follow their codes, 40 ohm at code 32.
.subckt drv din oe p5 p4 p3 p2 p1 p0 u5 u4 u3 u2 u1 u0 pad vdd vss
bpcode pcode vss v = (v(p0, vss) > v(vdd, vss) / 2 ? 1 : 0) + (v(p1, vss) > v(vdd, vss) / 2 ? 2 : 0) + (v(p2, vss) > v(vdd, vss) / 2 ? 4 : 0) + (v(p3, vss) > v(vdd, vss) / 2 ? 8 : 0) + (v(p4, vss) > v(vdd, vss) / 2 ? 16 : 0) + (v(p5, vss) > v(vdd, vss) / 2 ? 32 : 0)
bucode ucode vss v = (v(u0, vss) > v(vdd, vss) / 2 ? 1 : 0) + (v(u1, vss) > v(vdd, vss) / 2 ? 2 : 0) + (v(u2, vss) > v(vdd, vss) / 2 ? 4 : 0) + (v(u3, vss) > v(vdd, vss) / 2 ? 8 : 0) + (v(u4, vss) > v(vdd, vss) / 2 ? 16 : 0) + (v(u5, vss) > v(vdd, vss) / 2 ? 32 : 0)
bdown downset vss v = (v(oe, vss) > v(vdd, vss) / 2 ? 1 : 0) * max(0, min(1, 1 - v(din, vss) / v(vdd, vss)))
bup upset vss v = (v(oe, vss) > v(vdd, vss) / 2 ? 1 : 0) * max(0, min(1, v(din, vss) / v(vdd, vss)))
rdown downset down 1k
cdown down vss 40f
rup upset up 1k
cup up vss 40f
bpull pad vss i = v(pad, vss) * v(down, vss) * v(pcode, vss) / 1280
bpush vdd pad i = v(vdd, pad) * v(up, vss) * v(ucode, vss) / 1280
.ends

* LOGIC INPUT LOADS
.subckt inv1 a y vdd vss
cin a vss 2f
.ends
.subckt inv4 a y vdd vss
cin a vss 8f
.ends
