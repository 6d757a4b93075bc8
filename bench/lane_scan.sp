fradq lane eye scan, PRBS7 from the memory end through the channel at the reset tap
@INCLUDES@

* SUPPLIES
* The decks skip the operating point, which the whole lane reaches only by slow gmin stepping,
* and power up from zero with every reset held. The receive supply is up from the start, because
* the pMOS bias of the delay cells sits on a capacitor to it and would otherwise start a supply's
* worth above its value and take about 70 ns at ss_hot to come down.
vrx vddrx 0 {vdd}
vtx vddtx 0 pwl(0 0 @RAMP@ {vdd})
vq vddq 0 pwl(0 0 @RAMP@ {vdd})
vbench vdd_bench 0 pwl(0 0 @RAMP@ {vdd})

* SCAN PATH
xlane dq rck_t rck_c sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14
+ odt_en vr5 vr4 vr3 vr2 vr1 vr0 sck_d q_d vddrx vddtx vddq 0 fradq_scan

* CHANNEL
xchan agg_a dq agg_b agg_a_far dq_far agg_b_far 0 chan3
xchanck rck_t rck_c rck_t_far rck_c_far 0 chanck

* MEMORY END
c_dq_far dq_far 0 200f
c_a_far agg_a_far 0 200f
c_b_far agg_b_far 0 200f
c_t_far rck_t_far 0 200f
c_c_far rck_c_far 0 200f
r_dq_far dq_far src_dq 40
r_a_far agg_a_far src_a 40
r_b_far agg_b_far src_b 40
r_t_far rck_t_far src_t 40
r_c_far rck_c_far src_c 40

* NEIGHBOUR SLICES
r_a_term agg_a vdd_bench 60
r_b_term agg_b vdd_bench 60
c_a_pad agg_a 0 200f
c_b_pad agg_b 0 200f

* STIMULUS
@STIMULUS@

* START VALUES
* VCTRL and its pMOS bias start at the values that the DLL run of the same corner settled to,
* and VCTRL is then held by its filter capacitor. VREF and every tap
* of its ladder start at their values from the code sweep, because the ladder's poly capacitance
* would take tens of nanoseconds to charge from zero.
.ic v(xlane.vctrl)=@VCTRL@ v(xlane.vbp)=@VBP@ v(xlane.xdq.vref)=@VREF@ v(xlane.xdq.vref_b)=@VREF@
@LADDER@
.tran 5p @STOP@ 0 50p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVES@
run
rusage all
@CHARGES@
linearize @VECTORS@
wrdata @WAVES@ @VECTORS@
.endc
.end
