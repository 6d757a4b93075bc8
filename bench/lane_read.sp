fradq lane read, PRBS7 from the memory end through the channel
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

* READ PATH
xlane dq rck_t rck_c dll_rst dll_force_slow cp3 cp2 cp1 cp0 dll_pd dll_pd3
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14
+ rx_rst odt_en vr5 vr4 vr3 vr2 vr1 vr0
+ rx_data3 rx_data2 rx_data1 rx_data0 rx_edge3 rx_edge2 rx_edge1 rx_edge0
+ ck250 ck125 vddrx vddtx vddq 0 fradq_read

* LOGIC INPUT LOADS
xload_d0 rx_data0 load_d0 vdd_bench 0 inv1
xload_d1 rx_data1 load_d1 vdd_bench 0 inv1
xload_d2 rx_data2 load_d2 vdd_bench 0 inv1
xload_d3 rx_data3 load_d3 vdd_bench 0 inv1
xload_e0 rx_edge0 load_e0 vdd_bench 0 inv1
xload_e1 rx_edge1 load_e1 vdd_bench 0 inv1
xload_e2 rx_edge2 load_e2 vdd_bench 0 inv1
xload_e3 rx_edge3 load_e3 vdd_bench 0 inv1
xload_250 ck250 load_250 vdd_bench 0 inv4
xload_125 ck125 load_125 vdd_bench 0 inv4
xload_pd dll_pd load_pd vdd_bench 0 inv1
xload_pd3 dll_pd3 load_pd3 vdd_bench 0 inv1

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
* VREF at its code's value from the code sweep, and every tap of the ladder at its own. The bias
* node rises with the supply through its capacitor to VDD and takes about 70 ns at ss_hot to come
* down on its own, and the ladder's poly capacitance tens of nanoseconds to charge from zero.
.ic v(xlane.xclock.vctrl)=@VCTRL@ v(xlane.xclock.vbp)=@VBP@ v(xlane.xdq.vref)=@VREF@ v(xlane.xdq.vref_b)=@VREF@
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
