fradq lane write, PRBS7 from the serialiser to the memory end
@INCLUDES@

* SUPPLIES
* The deck skips the operating point, which the whole lane reaches only by slow gmin stepping, and
* powers the write path up from zero with every reset held. The receive supply, VCTRL and its pMOS
* bias start at their values.
vrx vddrx 0 {vdd}
vtx vddtx 0 pwl(0 0 @RAMP@ {vdd})
vq vddq 0 pwl(0 0 @RAMP@ {vdd})
vbench vdd_bench 0 pwl(0 0 @RAMP@ {vdd})

* WRITE PATH
xlane dq rck_t rck_c rst_n rx_rst tx_data3 tx_data2 tx_data1 tx_data0 tx_oe pd5 pd4 pd3 pd2 pd1 pd0 pu5 pu4 pu3 pu2 pu1 pu0
+ vr5 vr4 vr3 vr2 vr1 vr0 ck1g ck250 ck125 vddrx vddtx vddq 0 fradq_write

* LOGIC INPUT LOADS
xload_250 ck250 load_250 vdd_bench 0 inv4
xload_125 ck125 load_125 vdd_bench 0 inv4

* CHANNEL
xchan agg_a dq agg_b agg_a_far dq_far agg_b_far 0 chan3
xchanck rck_t rck_c rck_t_far rck_c_far 0 chanck

* MEMORY END
* The memory terminates its DQ pins and still forwards RCK while it receives.
c_dq_far dq_far 0 200f
c_a_far agg_a_far 0 200f
c_b_far agg_b_far 0 200f
c_t_far rck_t_far 0 200f
c_c_far rck_c_far 0 200f
r_dq_term dq_far vdd_bench 60
r_a_term agg_a_far vdd_bench 60
r_b_term agg_b_far vdd_bench 60
r_t_far rck_t_far src_t 40
r_c_far rck_c_far src_c 40

* NEIGHBOUR SLICES
c_a_pad agg_a 0 200f
c_b_pad agg_b 0 200f
r_a_drv agg_a src_a 40
r_b_drv agg_b src_b 40

* STIMULUS
@STIMULUS@

* The receive supply starts at its value, because a supply left out of the start values steps from
* zero at the first time point and kicks the pMOS bias, which sits on a capacitor to it.
.ic v(vddrx)=@VDD@ v(xlane.vctrl)=@VCTRL@ v(xlane.vbp)=@VBP@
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
