fradq lane read, PRBS7 from the memory end through the channel
@INCLUDES@

* SUPPLIES
* The deck starts from its settled state with the operating point skipped, because the whole lane
* reaches it only by slow gmin stepping. The supplies, VCTRL and its pMOS bias, both VREF networks
* and every node of the channel start at their values; the rest of the circuit settles within a
* nanosecond or two of the first clock edges.
vrx vddrx 0 {vdd}
vtx vddtx 0 {vdd}
vq vddq 0 {vdd}
vbench vdd_bench 0 {vdd}

* READ PATH
xlane dq rck_t rck_c dll_rst dll_force_slow cp3 cp2 cp1 cp0 dll_pd dll_pd3
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14
+ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14
+ rst_n rx_rst odt_en vr5 vr4 vr3 vr2 vr1 vr0 ve5 ve4 ve3 ve2 ve1 ve0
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
* Each neighbour's pad is loaded as this slice's is, termination on.
xpad_a agg_a odt_en vddq 0 fradq_pad_load
xpad_b agg_b odt_en vddq 0 fradq_pad_load

* STIMULUS
@STIMULUS@

* START VALUES
* A supply left out of the start values would step from zero at the first time point and kick the
* pMOS bias, which sits on a capacitor to the receive supply, far above its value.
.ic v(vddrx)=@VDD@ v(vddq)=@VDD@ v(vdd_bench)=@VDD@
.ic v(xlane.xclock.vctrl)=@VCTRL@ v(xlane.xclock.vbp)=@VBP@
* Every node of both VREFs (ladder, decoders, wires and filters) starts at its operating point at the
* deck's two codes (bench/lane_vref.sp). With the taps and filters alone set, the decoders' group
* nodes and predecoder lines start at 0 V and the filters empty into them.
@VREF_START@
@CHANNEL_START@
* Every tap gate starts in the state that its enable's start level leaves (see bench/decks.py), so
* the muxes pass their first taps' edges. The tap mux included above is bench/decks.py live_mux's:
* whole gates on every tap that either mux passes in this deck, the load cell on the rest.
@MUX_START@
* No device bypass (ngspice's default). With it both VREFs sat up to 4 mV above their codes' values
* in the compared bits at ss_hot; without it they stayed within 1 mV, as in a tight reference run,
* for 13 % more time (read deck bypass note).
.option bypass=0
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
