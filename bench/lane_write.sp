fradq lane write, PRBS7 from the serialiser to the memory end
@INCLUDES@

* SUPPLIES
* The decks skip the operating point, which the whole lane reaches only by slow gmin stepping,
* and power up from zero with every reset held.
vrx vddrx 0 pwl(0 0 @RAMP@ {vdd})
vtx vddtx 0 pwl(0 0 @RAMP@ {vdd})
vq vddq 0 pwl(0 0 @RAMP@ {vdd})
vbench vdd_bench 0 pwl(0 0 @RAMP@ {vdd})

* LANE
xlane dq rck_t rck_c dll_rst dll_force_slow cp3 cp2 cp1 cp0 dll_pd dll_pd3
+ up_d dn_d up_e dn_e rx_rst odt_en vr5 vr4 vr3 vr2 vr1 vr0
+ rx_data3 rx_data2 rx_data1 rx_data0 rx_edge3 rx_edge2 rx_edge1 rx_edge0
+ tx_data3 tx_data2 tx_data1 tx_data0 tx_oe pd5 pd4 pd3 pd2 pd1 pd0 pu5 pu4 pu3 pu2 pu1 pu0
+ ck250 ck125 vddrx vddtx vddq 0 fradq_lane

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

* LOGIC STAND-IN
* XSPICE registers on the lane's own CK250 give the words that the logic's PRBS7 generator would send,
* four bits a cycle, bit 0 first. The neighbours' PRBS run on the falling edge of the lane's 1 GHz clock,
* half a UI from the victim's launch.
.model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lg_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model lg_agg dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model lg_dff d_dff(clk_delay=150p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model lg_agg_dff d_dff(clk_delay=@AGG_DELAY@ set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model lg_xor d_xor(rise_delay=1p fall_delay=1p)
.model lg_inv d_inverter(rise_delay=1p fall_delay=1p)
abridge [ck250 rx_rst xlane.ck1g] [lg_ck250 lg_rst lg_ck1g] lg_adc
ack1g_b lg_ck1g lg_ck1g_b lg_inv
@LOGIC@

* STIMULUS
@STIMULUS@

.ic v(xlane.xclock.vctrl)=@VCTRL@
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
