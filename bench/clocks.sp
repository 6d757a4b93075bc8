* fradq clock path and logic cells
.include ../netlist/ckdiv.spice
.include ../build/channel/channel.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* MEMORY END
* 40 ohm drivers with 80 ps edges and 200 fF of pad, then the RCK pair of the channel
* Both sides start at mid-rail, the mean of the clock, because the ladder's skin branches take tens of ns to settle a step.
Vrck_t src_t 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.54n {vdd} 0.58n {vdd} 1n {vdd} 1.08n 0 1.5n 0 1.58n {vdd}) r=0.58n
Vrck_c src_c 0 pwl(0 {vdd/2} 0.5n {vdd/2} 0.54n 0 0.58n 0 1n 0 1.08n {vdd} 1.5n {vdd} 1.58n 0) r=0.58n
Rrck_t src_t rck_t_far 40
Rrck_c src_c rck_c_far 40
Crck_t rck_t_far 0 200f
Crck_c rck_c_far 0 200f
xchannel rck_t rck_c rck_t_far rck_c_far 0 chanck

* RCK PADS
xesd_t rck_t vdd vss padesd
xesd_c rck_c vdd vss padesd
xterm_t rck_t vdd vdd vss rterm
xterm_c rck_c vdd vdd vss rterm

* RECEIVER AND BUFFER
xclkrx rck_t rck_c ck_rx vdd vss clkrx
Cw_ck_rx ck_rx 0 5f $ wire estimate
xckbuf ck_rx ck1g_drive vdd vss ckbuf
Vck1g ck1g_drive ck1g 0

* CK1G LOADS
* DLL front cell and the eight slaved front cells at the fastest control voltage
xbias vdd vbp vdd vss dllbias
xfront0 ck1g front0 front_tap0 vdd vbp vdd vss dlycell
xfront1 ck1g front1 front_tap1 vdd vbp vdd vss dlycell
xfront2 ck1g front2 front_tap2 vdd vbp vdd vss dlycell
xfront3 ck1g front3 front_tap3 vdd vbp vdd vss dlycell
xfront4 ck1g front4 front_tap4 vdd vbp vdd vss dlycell
xfront5 ck1g front5 front_tap5 vdd vbp vdd vss dlycell
xfront6 ck1g front6 front_tap6 vdd vbp vdd vss dlycell
xfront7 ck1g front7 front_tap7 vdd vbp vdd vss dlycell
xfront8 ck1g front8 front_tap8 vdd vbp vdd vss dlycell

* SER4 clock pins
xser0 vss ck1g vss ser_q0 ser_qb0 vdd vss dffr
xser1 vss ck1g vss ser_q1 ser_qb1 vdd vss dffr
xser2 vss ck1g vss ser_q2 ser_qb2 vdd vss dffr
xser3 vss ck1g vss ser_q3 ser_qb3 vdd vss dffr
xser4 vss ck1g vss ser_q4 ser_qb4 vdd vss dffr
xser5 vss ck1g vss ser_q5 ser_qb5 vdd vss dffr

* The spine estimate carries margin, so the net totals the 1 pF that ckbuf is sized for.
Cw_ck1g ck1g 0 830f $ wire estimate

* DIVIDERS
* two dividers, released a quarter and three quarters of a period after a ck1g edge at tt
Vrst_early rst_early_src 0 pwl(0 {vdd} 9.92n {vdd} 9.95n 0)
Rrst_early rst_early_src div_rst_early 100
Vrst_late rst_late_src 0 pwl(0 {vdd} 10.42n {vdd} 10.45n 0)
Rrst_late rst_late_src div_rst_late 100
xdiv_early ck1g div_rst_early ck250_early ck125_early vdd vss ckdiv
xdiv_late ck1g div_rst_late ck250_late ck125_late vdd vss ckdiv
xload250_early ck250_early load250_early vdd vss inv4
xload125_early ck125_early load125_early vdd vss inv4
xload250_late ck250_late load250_late vdd vss inv4
xload125_late ck125_late load125_late vdd vss inv4

* LOGIC CELL STIMULUS
* 1 GHz clock and a slower data toggle, both through 100 ohm with 30 ps edges
Vck ck_src 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
Rck ck_src clk 100
Vd d_src 0 pulse(0 {vdd} 0.9n 30p 30p 1.97n 4n)
Rd d_src d_raw 100
xshd d_raw d_inv vdd vss inv1

* GATES, FANOUT 4
xsd_inv1 d_inv d_inv1 vdd vss inv1
xinv d_inv1 inv_y vdd vss inv1
xinvl1 inv_y n1 vdd vss inv1
xinvl2 inv_y n2 vdd vss inv1
xinvl3 inv_y n3 vdd vss inv1
xinvl4 inv_y n4 vdd vss inv1

xsd_nand d_inv d_nand vdd vss inv1
xnand d_nand vdd nand_y vdd vss nand2
xnandl1 nand_y n5 vdd vss inv1
xnandl2 nand_y n6 vdd vss inv1
xnandl3 nand_y n7 vdd vss inv1
xnandl4 nand_y n8 vdd vss inv1

xsd_nor d_inv d_nor vdd vss inv1
xnor d_nor vss nor_y vdd vss nor2
xnorl1 nor_y n9 vdd vss inv1
xnorl2 nor_y n10 vdd vss inv1
xnorl3 nor_y n11 vdd vss inv1
xnorl4 nor_y n12 vdd vss inv1

xsd_mux d_inv d_mux vdd vss inv1
xmux vss d_mux vdd mux_y vdd vss mux2
xmuxl1 mux_y n13 vdd vss inv1
xmuxl2 mux_y n14 vdd vss inv1
xmuxl3 mux_y n15 vdd vss inv1
xmuxl4 mux_y n16 vdd vss inv1

xsd_inv4 d_inv d_inv4 vdd vss inv1
xinv4 d_inv4 inv4_y vdd vss inv4
xinv4l1 inv4_y n17 vdd vss inv4
xinv4l2 inv4_y n18 vdd vss inv4
xinv4l3 inv4_y n19 vdd vss inv4
xinv4l4 inv4_y n20 vdd vss inv4

* FLIP-FLOPS, FANOUT 4
* reset and set pulses once in each clock phase
Vrst rst_src 0 pwl(0 0 6.2n 0 6.23n {vdd} 6.4n {vdd} 6.43n 0 6.7n 0 6.73n {vdd} 6.9n {vdd} 6.93n 0)
Rrst rst_src rst 100
Vset set_src 0 pwl(0 0 7.7n 0 7.73n {vdd} 7.9n {vdd} 7.93n 0 9.1n 0 9.13n {vdd} 9.3n {vdd} 9.33n 0)
Rset set_src set 100
xsd_dffr d_inv d_dffr vdd vss inv1
xdffr d_dffr clk rst dffr_q dffr_qb vdd vss dffr
xdffrl1 dffr_q n21 vdd vss inv1
xdffrl2 dffr_q n22 vdd vss inv1
xdffrl3 dffr_q n23 vdd vss inv1
xdffrl4 dffr_q n24 vdd vss inv1

xsd_dffs d_inv d_dffs vdd vss inv1
xdffs d_dffs clk set dffs_q dffs_qb vdd vss dffs
xdffsl1 dffs_q n25 vdd vss inv1
xdffsl2 dffs_q n26 vdd vss inv1
xdffsl3 dffs_q n27 vdd vss inv1
xdffsl4 dffs_q n28 vdd vss inv1

* CLOCK GATE
* enable moves while clk is high, so a runt would show if the latch leaked
Ven en_src 0 pwl(0 0 1.25n 0 1.28n {vdd} 4.7n {vdd} 4.73n 0 6.75n 0 6.78n {vdd})
Ren en_src en_raw 100
xsen en_raw en_cg vdd vss inv1
xcg clk en_cg gclk vdd vss clkgate
xcgl1 gclk vdd n29 vdd vss nand2
xcgl2 gclk vdd n30 vdd vss nand2
Cw_gclk gclk 0 5f $ wire estimate

* SETUP AND HOLD SWEEP
* one flop for each data offset, data edges placed against the clk edges at 5.5 ns and 7.5 ns
Vsdffr0 sdffr0_src 0 pulse({vdd} 0 5.155n 30p 30p 1.97n 10n)
Rsdffr0 sdffr0_src sdffr0_raw 100
xsdffr0s sdffr0_raw sdffr_d0 vdd vss inv1
xsdffr0 sdffr_d0 clk vss sdffr_q0 sdffr0_qb vdd vss dffr
xsdffr0l sdffr_q0 sdffr0_l vdd vss inv4
Vsdffr1 sdffr1_src 0 pulse({vdd} 0 5.295n 30p 30p 1.97n 10n)
Rsdffr1 sdffr1_src sdffr1_raw 100
xsdffr1s sdffr1_raw sdffr_d1 vdd vss inv1
xsdffr1 sdffr_d1 clk vss sdffr_q1 sdffr1_qb vdd vss dffr
xsdffr1l sdffr_q1 sdffr1_l vdd vss inv4
Vsdffr2 sdffr2_src 0 pulse({vdd} 0 5.310n 30p 30p 1.97n 10n)
Rsdffr2 sdffr2_src sdffr2_raw 100
xsdffr2s sdffr2_raw sdffr_d2 vdd vss inv1
xsdffr2 sdffr_d2 clk vss sdffr_q2 sdffr2_qb vdd vss dffr
xsdffr2l sdffr_q2 sdffr2_l vdd vss inv4
Vsdffr3 sdffr3_src 0 pulse({vdd} 0 5.325n 30p 30p 1.97n 10n)
Rsdffr3 sdffr3_src sdffr3_raw 100
xsdffr3s sdffr3_raw sdffr_d3 vdd vss inv1
xsdffr3 sdffr_d3 clk vss sdffr_q3 sdffr3_qb vdd vss dffr
xsdffr3l sdffr_q3 sdffr3_l vdd vss inv4
Vsdffr4 sdffr4_src 0 pulse({vdd} 0 5.340n 30p 30p 1.97n 10n)
Rsdffr4 sdffr4_src sdffr4_raw 100
xsdffr4s sdffr4_raw sdffr_d4 vdd vss inv1
xsdffr4 sdffr_d4 clk vss sdffr_q4 sdffr4_qb vdd vss dffr
xsdffr4l sdffr_q4 sdffr4_l vdd vss inv4
Vsdffr5 sdffr5_src 0 pulse({vdd} 0 5.355n 30p 30p 1.97n 10n)
Rsdffr5 sdffr5_src sdffr5_raw 100
xsdffr5s sdffr5_raw sdffr_d5 vdd vss inv1
xsdffr5 sdffr_d5 clk vss sdffr_q5 sdffr5_qb vdd vss dffr
xsdffr5l sdffr_q5 sdffr5_l vdd vss inv4
Vsdffr6 sdffr6_src 0 pulse({vdd} 0 5.370n 30p 30p 1.97n 10n)
Rsdffr6 sdffr6_src sdffr6_raw 100
xsdffr6s sdffr6_raw sdffr_d6 vdd vss inv1
xsdffr6 sdffr_d6 clk vss sdffr_q6 sdffr6_qb vdd vss dffr
xsdffr6l sdffr_q6 sdffr6_l vdd vss inv4
Vsdffr7 sdffr7_src 0 pulse({vdd} 0 5.385n 30p 30p 1.97n 10n)
Rsdffr7 sdffr7_src sdffr7_raw 100
xsdffr7s sdffr7_raw sdffr_d7 vdd vss inv1
xsdffr7 sdffr_d7 clk vss sdffr_q7 sdffr7_qb vdd vss dffr
xsdffr7l sdffr_q7 sdffr7_l vdd vss inv4
Vsdffr8 sdffr8_src 0 pulse({vdd} 0 5.405n 30p 30p 1.97n 10n)
Rsdffr8 sdffr8_src sdffr8_raw 100
xsdffr8s sdffr8_raw sdffr_d8 vdd vss inv1
xsdffr8 sdffr_d8 clk vss sdffr_q8 sdffr8_qb vdd vss dffr
xsdffr8l sdffr_q8 sdffr8_l vdd vss inv4
Vsdffr9 sdffr9_src 0 pulse({vdd} 0 5.425n 30p 30p 1.97n 10n)
Rsdffr9 sdffr9_src sdffr9_raw 100
xsdffr9s sdffr9_raw sdffr_d9 vdd vss inv1
xsdffr9 sdffr_d9 clk vss sdffr_q9 sdffr9_qb vdd vss dffr
xsdffr9l sdffr_q9 sdffr9_l vdd vss inv4
Vsdffr10 sdffr10_src 0 pulse({vdd} 0 5.445n 30p 30p 1.97n 10n)
Rsdffr10 sdffr10_src sdffr10_raw 100
xsdffr10s sdffr10_raw sdffr_d10 vdd vss inv1
xsdffr10 sdffr_d10 clk vss sdffr_q10 sdffr10_qb vdd vss dffr
xsdffr10l sdffr_q10 sdffr10_l vdd vss inv4
Vsdffr11 sdffr11_src 0 pulse({vdd} 0 5.465n 30p 30p 1.97n 10n)
Rsdffr11 sdffr11_src sdffr11_raw 100
xsdffr11s sdffr11_raw sdffr_d11 vdd vss inv1
xsdffr11 sdffr_d11 clk vss sdffr_q11 sdffr11_qb vdd vss dffr
xsdffr11l sdffr_q11 sdffr11_l vdd vss inv4
Vsdffr12 sdffr12_src 0 pulse({vdd} 0 5.485n 30p 30p 1.97n 10n)
Rsdffr12 sdffr12_src sdffr12_raw 100
xsdffr12s sdffr12_raw sdffr_d12 vdd vss inv1
xsdffr12 sdffr_d12 clk vss sdffr_q12 sdffr12_qb vdd vss dffr
xsdffr12l sdffr_q12 sdffr12_l vdd vss inv4
Vsdffs0 sdffs0_src 0 pulse({vdd} 0 5.155n 30p 30p 1.97n 10n)
Rsdffs0 sdffs0_src sdffs0_raw 100
xsdffs0s sdffs0_raw sdffs_d0 vdd vss inv1
xsdffs0 sdffs_d0 clk vss sdffs_q0 sdffs0_qb vdd vss dffs
xsdffs0l sdffs_q0 sdffs0_l vdd vss inv4
Vsdffs1 sdffs1_src 0 pulse({vdd} 0 5.295n 30p 30p 1.97n 10n)
Rsdffs1 sdffs1_src sdffs1_raw 100
xsdffs1s sdffs1_raw sdffs_d1 vdd vss inv1
xsdffs1 sdffs_d1 clk vss sdffs_q1 sdffs1_qb vdd vss dffs
xsdffs1l sdffs_q1 sdffs1_l vdd vss inv4
Vsdffs2 sdffs2_src 0 pulse({vdd} 0 5.310n 30p 30p 1.97n 10n)
Rsdffs2 sdffs2_src sdffs2_raw 100
xsdffs2s sdffs2_raw sdffs_d2 vdd vss inv1
xsdffs2 sdffs_d2 clk vss sdffs_q2 sdffs2_qb vdd vss dffs
xsdffs2l sdffs_q2 sdffs2_l vdd vss inv4
Vsdffs3 sdffs3_src 0 pulse({vdd} 0 5.325n 30p 30p 1.97n 10n)
Rsdffs3 sdffs3_src sdffs3_raw 100
xsdffs3s sdffs3_raw sdffs_d3 vdd vss inv1
xsdffs3 sdffs_d3 clk vss sdffs_q3 sdffs3_qb vdd vss dffs
xsdffs3l sdffs_q3 sdffs3_l vdd vss inv4
Vsdffs4 sdffs4_src 0 pulse({vdd} 0 5.340n 30p 30p 1.97n 10n)
Rsdffs4 sdffs4_src sdffs4_raw 100
xsdffs4s sdffs4_raw sdffs_d4 vdd vss inv1
xsdffs4 sdffs_d4 clk vss sdffs_q4 sdffs4_qb vdd vss dffs
xsdffs4l sdffs_q4 sdffs4_l vdd vss inv4
Vsdffs5 sdffs5_src 0 pulse({vdd} 0 5.355n 30p 30p 1.97n 10n)
Rsdffs5 sdffs5_src sdffs5_raw 100
xsdffs5s sdffs5_raw sdffs_d5 vdd vss inv1
xsdffs5 sdffs_d5 clk vss sdffs_q5 sdffs5_qb vdd vss dffs
xsdffs5l sdffs_q5 sdffs5_l vdd vss inv4
Vsdffs6 sdffs6_src 0 pulse({vdd} 0 5.370n 30p 30p 1.97n 10n)
Rsdffs6 sdffs6_src sdffs6_raw 100
xsdffs6s sdffs6_raw sdffs_d6 vdd vss inv1
xsdffs6 sdffs_d6 clk vss sdffs_q6 sdffs6_qb vdd vss dffs
xsdffs6l sdffs_q6 sdffs6_l vdd vss inv4
Vsdffs7 sdffs7_src 0 pulse({vdd} 0 5.385n 30p 30p 1.97n 10n)
Rsdffs7 sdffs7_src sdffs7_raw 100
xsdffs7s sdffs7_raw sdffs_d7 vdd vss inv1
xsdffs7 sdffs_d7 clk vss sdffs_q7 sdffs7_qb vdd vss dffs
xsdffs7l sdffs_q7 sdffs7_l vdd vss inv4
Vsdffs8 sdffs8_src 0 pulse({vdd} 0 5.405n 30p 30p 1.97n 10n)
Rsdffs8 sdffs8_src sdffs8_raw 100
xsdffs8s sdffs8_raw sdffs_d8 vdd vss inv1
xsdffs8 sdffs_d8 clk vss sdffs_q8 sdffs8_qb vdd vss dffs
xsdffs8l sdffs_q8 sdffs8_l vdd vss inv4
Vsdffs9 sdffs9_src 0 pulse({vdd} 0 5.425n 30p 30p 1.97n 10n)
Rsdffs9 sdffs9_src sdffs9_raw 100
xsdffs9s sdffs9_raw sdffs_d9 vdd vss inv1
xsdffs9 sdffs_d9 clk vss sdffs_q9 sdffs9_qb vdd vss dffs
xsdffs9l sdffs_q9 sdffs9_l vdd vss inv4
Vsdffs10 sdffs10_src 0 pulse({vdd} 0 5.445n 30p 30p 1.97n 10n)
Rsdffs10 sdffs10_src sdffs10_raw 100
xsdffs10s sdffs10_raw sdffs_d10 vdd vss inv1
xsdffs10 sdffs_d10 clk vss sdffs_q10 sdffs10_qb vdd vss dffs
xsdffs10l sdffs_q10 sdffs10_l vdd vss inv4
Vsdffs11 sdffs11_src 0 pulse({vdd} 0 5.465n 30p 30p 1.97n 10n)
Rsdffs11 sdffs11_src sdffs11_raw 100
xsdffs11s sdffs11_raw sdffs_d11 vdd vss inv1
xsdffs11 sdffs_d11 clk vss sdffs_q11 sdffs11_qb vdd vss dffs
xsdffs11l sdffs_q11 sdffs11_l vdd vss inv4
Vsdffs12 sdffs12_src 0 pulse({vdd} 0 5.485n 30p 30p 1.97n 10n)
Rsdffs12 sdffs12_src sdffs12_raw 100
xsdffs12s sdffs12_raw sdffs_d12 vdd vss inv1
xsdffs12 sdffs_d12 clk vss sdffs_q12 sdffs12_qb vdd vss dffs
xsdffs12l sdffs_q12 sdffs12_l vdd vss inv4
* the channel ladder needs gear integration to start
.options method=gear
.tran 5p 22n
.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
let lo_level = 0.2*v(vdd)[0]
let hi_level = 0.8*v(vdd)[0]
let ps = 1e12

* SETUP AND HOLD
meas tran edge1 when v(clk)=$&half rise=6
meas tran edge2 when v(clk)=$&half rise=8
meas tran dffr_q1 when v(sdffr_q0)=$&half rise=1 td=5n
meas tran dffr_q2 when v(sdffr_q0)=$&half fall=1 td=7n
let probe1 = edge1 + 1.1*(dffr_q1 - edge1)
let probe2 = edge2 + 1.1*(dffr_q2 - edge2)
let late1 = edge1 + 0.5n
let late2 = edge2 + 0.5n
let setup = 1
let window = 1
let in_time = 1
let taken = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran d_one when v(sdffr_d$k)=$&half rise=1 td=4n
  meas tran d_zero when v(sdffr_d$k)=$&half fall=1 td=6n
  meas tran q_one find v(sdffr_q$k) at=$&probe1
  meas tran q_zero find v(sdffr_q$k) at=$&probe2
  meas tran late_one find v(sdffr_q$k) at=$&late1
  meas tran late_zero find v(sdffr_q$k) at=$&late2
  let offset = max(edge1 - d_one, edge2 - d_zero)
  if q_one lt half or q_zero gt half
    let in_time = 0
  end
  if in_time gt 0
    let setup = offset
  end
  if late_one lt half or late_zero gt half
    let taken = 0
  end
  if taken gt 0
    let window = offset
  end
end
let dffr_setup_ps = setup*1e12
let dffr_hold_ps = -window*1e12
print dffr_setup_ps dffr_hold_ps

meas tran dffs_q1 when v(sdffs_q0)=$&half rise=1 td=5n
meas tran dffs_q2 when v(sdffs_q0)=$&half fall=1 td=7n
let probe1 = edge1 + 1.1*(dffs_q1 - edge1)
let probe2 = edge2 + 1.1*(dffs_q2 - edge2)
let late1 = edge1 + 0.5n
let late2 = edge2 + 0.5n
let setup = 1
let window = 1
let in_time = 1
let taken = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran d_one when v(sdffs_d$k)=$&half rise=1 td=4n
  meas tran d_zero when v(sdffs_d$k)=$&half fall=1 td=6n
  meas tran q_one find v(sdffs_q$k) at=$&probe1
  meas tran q_zero find v(sdffs_q$k) at=$&probe2
  meas tran late_one find v(sdffs_q$k) at=$&late1
  meas tran late_zero find v(sdffs_q$k) at=$&late2
  let offset = max(edge1 - d_one, edge2 - d_zero)
  if q_one lt half or q_zero gt half
    let in_time = 0
  end
  if in_time gt 0
    let setup = offset
  end
  if late_one lt half or late_zero gt half
    let taken = 0
  end
  if taken gt 0
    let window = offset
  end
end
let dffs_setup_ps = setup*1e12
let dffs_hold_ps = -window*1e12
print dffs_setup_ps dffs_hold_ps

* GATES AND FLIP-FLOPS
meas tran inv_fall trig v(d_inv1) val=$&half rise=1 targ v(inv_y) val=$&half fall=1
meas tran inv_rise trig v(d_inv1) val=$&half fall=1 targ v(inv_y) val=$&half rise=1
meas tran nand_fall trig v(d_nand) val=$&half rise=1 targ v(nand_y) val=$&half fall=1
meas tran nand_rise trig v(d_nand) val=$&half fall=1 targ v(nand_y) val=$&half rise=1
meas tran nor_fall trig v(d_nor) val=$&half rise=1 targ v(nor_y) val=$&half fall=1
meas tran nor_rise trig v(d_nor) val=$&half fall=1 targ v(nor_y) val=$&half rise=1
meas tran mux_rise trig v(d_mux) val=$&half rise=1 targ v(mux_y) val=$&half rise=1
meas tran mux_fall trig v(d_mux) val=$&half fall=1 targ v(mux_y) val=$&half fall=1
meas tran inv4_fall trig v(d_inv4) val=$&half rise=1 targ v(inv4_y) val=$&half fall=1
meas tran inv4_rise trig v(d_inv4) val=$&half fall=1 targ v(inv4_y) val=$&half rise=1
meas tran dffr_cq_rise trig v(clk) val=$&half rise=2 targ v(dffr_q) val=$&half rise=1
meas tran dffr_cq_fall trig v(clk) val=$&half rise=4 targ v(dffr_q) val=$&half fall=1 td=3.2n
meas tran dffs_cq_rise trig v(clk) val=$&half rise=2 targ v(dffs_q) val=$&half rise=1
meas tran dffs_cq_fall trig v(clk) val=$&half rise=4 targ v(dffs_q) val=$&half fall=1 td=3.2n
meas tran cg_rise trig v(clk) val=$&half rise=1 targ v(gclk) val=$&half rise=1
meas tran cg_fall trig v(clk) val=$&half fall=1 targ v(gclk) val=$&half fall=1
meas tran cg_runt1 max v(gclk) from=1.6n to=5.45n
meas tran cg_runt2 max v(gclk) from=7.2n to=10n
meas tran cg_on1 find v(gclk) at=5.75n
meas tran cg_on2 find v(gclk) at=6.75n
let clkgate_ok = (cg_runt1 lt 0.1*v(vdd)[0])*(cg_runt2 lt 0.1*v(vdd)[0])*(cg_on1 gt half)*(cg_on2 gt half)
meas tran r1 find v(dffr_q) at=6.47n
meas tran r2 find v(dffr_q) at=6.95n
meas tran r3 find v(dffr_q) at=7.45n
meas tran s1 find v(dffs_q) at=7.97n
meas tran s2 find v(dffs_q) at=8.45n
meas tran s3 find v(dffs_q) at=9.45n
let dffr_reset_ok = (r1 lt half)*(r2 lt half)*(r3 lt half)
let dffs_set_ok = (s1 gt half)*(s2 gt half)*(s3 gt half)

let inv1_ps = ps*(inv_rise+inv_fall)/2
let nand2_ps = ps*(nand_rise+nand_fall)/2
let nor2_ps = ps*(nor_rise+nor_fall)/2
let mux2_ps = ps*(mux_rise+mux_fall)/2
let inv4_ps = ps*(inv4_rise+inv4_fall)/2
let dffr_cq_ps = ps*max(dffr_cq_rise, dffr_cq_fall)
let dffs_cq_ps = ps*max(dffs_cq_rise, dffs_cq_fall)
let clkgate_rise_ps = ps*cg_rise
let clkgate_fall_ps = ps*cg_fall
print inv1_ps nand2_ps nor2_ps mux2_ps inv4_ps dffr_cq_ps dffs_cq_ps clkgate_rise_ps clkgate_fall_ps clkgate_ok dffr_reset_ok dffs_set_ok

* CLOCK PATH
let rck_diff = v(rck_t) - v(rck_c)
meas tran pad_rise when rck_diff=0 rise=1 td=10n
meas tran pad_fall when rck_diff=0 fall=1 td=10n
meas tran rx_rise when v(ck_rx)=$&half rise=1 td=$&pad_rise
meas tran rx_fall when v(ck_rx)=$&half fall=1 td=$&pad_fall
meas tran buf_rise when v(ck1g)=$&half rise=1 td=$&rx_rise
meas tran buf_fall when v(ck1g)=$&half fall=1 td=$&rx_fall
meas tran rx_next when v(ck_rx)=$&half rise=1 td=$&rx_fall
meas tran buf_next when v(ck1g)=$&half rise=1 td=$&buf_fall
let clkrx_delay_ps = ps*(rx_rise - pad_rise + rx_fall - pad_fall)/2
let clkrx_skew_ps = ps*((rx_rise - pad_rise) - (rx_fall - pad_fall))
let ckbuf_delay_ps = ps*(buf_rise - rx_rise + buf_fall - rx_fall)/2
let clock_insertion_ps = ps*(buf_rise - pad_rise)
let clkrx_duty_pct = 100*(rx_fall - rx_rise)/(rx_next - rx_rise)
let ckbuf_duty_pct = 100*(buf_fall - buf_rise)/(buf_next - buf_rise)
meas tran pad_low min rck_diff from=10n to=12n
meas tran pad_high max rck_diff from=10n to=12n
let pad_swing_mv = 1000*(pad_high - pad_low)/2
meas tran pad_cm avg v(rck_t) from=10n to=12n
let pad_common_mode_mv = 1000*pad_cm
let charge_from = buf_fall + 0.25n
let charge_to = buf_next + 0.25n
meas tran ck1g_charge integ i(Vck1g) from=$&charge_from to=$&charge_to
meas tran ck1g_slope trig v(ck1g) val=$&lo_level rise=1 td=10n targ v(ck1g) val=$&hi_level rise=1 td=10n
let ck1g_load_ff = 1e15*ck1g_charge/v(vdd)[0]
let ck1g_rise_ps = ps*ck1g_slope
print clkrx_delay_ps clkrx_skew_ps clkrx_duty_pct ckbuf_delay_ps ckbuf_duty_pct clock_insertion_ps pad_swing_mv pad_common_mode_mv ck1g_load_ff ck1g_rise_ps

* DIVIDERS
meas tran release_early when v(div_rst_early)=$&half fall=1
meas tran edge_early when v(ck1g)=$&half rise=1 td=$&release_early
meas tran rise250_early when v(ck250_early)=$&half rise=1 td=$&release_early
meas tran rise125_early when v(ck125_early)=$&half rise=1 td=$&release_early
meas tran next250_early when v(ck250_early)=$&half rise=1 td=$&rise250_early
meas tran next125_early when v(ck125_early)=$&half rise=1 td=$&rise125_early
meas tran fall250_early when v(ck250_early)=$&half fall=1 td=$&rise250_early
let ckdiv_edges_early = 1 + floor((rise250_early - edge_early)/1n)
let ckdiv_delay_ps_early = ps*(rise250_early - edge_early - (ckdiv_edges_early - 1)*1n)
let ckdiv_skew_ps_early = ps*(rise125_early - rise250_early)
let ckdiv_period250_ns_early = 1e9*(next250_early - rise250_early)
let ckdiv_period125_ns_early = 1e9*(next125_early - rise125_early)
let ckdiv_duty250_pct_early = 100*(fall250_early - rise250_early)/(next250_early - rise250_early)
meas tran release_late when v(div_rst_late)=$&half fall=1
meas tran edge_late when v(ck1g)=$&half rise=1 td=$&release_late
meas tran rise250_late when v(ck250_late)=$&half rise=1 td=$&release_late
meas tran rise125_late when v(ck125_late)=$&half rise=1 td=$&release_late
meas tran next250_late when v(ck250_late)=$&half rise=1 td=$&rise250_late
meas tran next125_late when v(ck125_late)=$&half rise=1 td=$&rise125_late
meas tran fall250_late when v(ck250_late)=$&half fall=1 td=$&rise250_late
let ckdiv_edges_late = 1 + floor((rise250_late - edge_late)/1n)
let ckdiv_delay_ps_late = ps*(rise250_late - edge_late - (ckdiv_edges_late - 1)*1n)
let ckdiv_skew_ps_late = ps*(rise125_late - rise250_late)
let ckdiv_period250_ns_late = 1e9*(next250_late - rise250_late)
let ckdiv_period125_ns_late = 1e9*(next125_late - rise125_late)
let ckdiv_duty250_pct_late = 100*(fall250_late - rise250_late)/(next250_late - rise250_late)
print ckdiv_edges_early ckdiv_edges_late ckdiv_delay_ps_early ckdiv_delay_ps_late ckdiv_skew_ps_early ckdiv_skew_ps_late
print ckdiv_period250_ns_early ckdiv_period125_ns_early ckdiv_duty250_pct_early

.endc
.end
