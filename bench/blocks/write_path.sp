write path from the RCK pads to the DQ pad, one word on the channel
.include @HEADER@
.include @CELLS@
.include @LEVELS@
.include @CHANNEL@

* SUPPLIES
vrx vddrx 0 {vdd}
vtx vddtx 0 {vdd}
vq vddq 0 {vdd}
vbench vdd_bench 0 {vdd}

* RCK SOURCES
* The memory's 40 ohm drivers with 80 ps edges and 200 fF of pad sit on the RCK pads. The RCK pair
* of the channel only shapes the edges ahead of ck1g, from which every figure here is taken. With it
* the figures moved by less than 0.5 ps at tt, and the deck took 2.7 times as long.
vsrc_t src_t 0 pulse(0 {vdd} 0.1n 80p 80p 420p 1n)
vsrc_c src_c 0 pulse({vdd} 0 0.1n 80p 80p 420p 1n)
r_t_far rck_t src_t 40
r_c_far rck_c src_c 40
c_t_far rck_t 0 200f
c_c_far rck_c 0 200f

* CLOCK RECEIVER AND CK1G LOADS
* VCTRL is held at the value that the start-up run of this corner locked to. The DLL's front cell
* and the clock insertion load ck1g as in the write deck of the lane.
xrck rck_t rck_c ck1g vddrx vddq 0 fradq_rck
vhold vctrl 0 @VCTRL@
xbias vctrl vbp vddrx 0 dllbias
xload ck1g vctrl vbp vddrx 0 fradq_ck1g_load
xmaster ck1g master_out master_tap vctrl vbp vddrx 0 dlycell
xins ck1g ins_out ins_tap vctrl vbp vddrx 0 dlycell

* DIVIDERS
* The dividers take their reset from rst_n through the slice's inverter and the serialiser from
* rx_rst, as in fradq_write. Both are released together.
vrst_n rst_n_src 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})
rrst_n rst_n_src rst_n 200
xrst_inv rst_n div_rst vddrx 0 inv1
cw_div_rst div_rst 0 5f $ wire estimate
xckdiv ck1g div_rst ck250 ck125 vddrx 0 ckdiv
vrst rst_src 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rrst rst_src rx_rst 200
xload250 ck250 load250 vdd_bench 0 inv4
xload125 ck125 load125 vdd_bench 0 inv4

* SERIALISER, DRIVER AND PAD
xser ck1g ck250 tx_data0 tx_data1 tx_data2 tx_data3 rx_rst tx_ser vddtx 0 ser4
cw_ser tx_ser 0 5f $ wire estimate
xdrv tx_ser tx_oe pd5 pd4 pd3 pd2 pd1 pd0 pu5 pu4 pu3 pu2 pu1 pu0 dq vddq 0 drv

* RECEIVE LOADS ON THE PAD
* ESD, the termination held off and both samplers with their clocks low, as fradq_dq holds them.
* Only the samplers' input gates load the pad, so their VREF pins are tied low in place of the
* ladder and its filter.
xesd_dq dq vddq 0 padesd
xterm_dq dq 0 vddq 0 rterm
cw_dq dq 0 10f $ wire estimate
xslicer_d dq 0 0 q_d qb_d vddrx 0 sampler
xslicer_e dq 0 0 q_e qb_e vddrx 0 sampler

* LOGIC INPUTS
* The serialiser takes 1100 (bit 0 first) on the first ck250 edge after the release, so the pad
* rises on bit 0 and falls on bit 2.
@CONTROLS@

* CHANNEL AND MEMORY END
* The memory terminates its DQ pins with 60 ohm, and both neighbours idle high.
xchan agg_a dq agg_b agg_a_far dq_far agg_b_far 0 chan3
c_dq_far dq_far 0 200f
c_a_far agg_a_far 0 200f
c_b_far agg_b_far 0 200f
r_dq_term dq_far vdd_bench 60
r_a_term agg_a_far vdd_bench 60
r_b_term agg_b_far vdd_bench 60
c_a_pad agg_a 0 200f
c_b_pad agg_b 0 200f
r_a_drv agg_a vdd_bench 40
r_b_drv agg_b vdd_bench 40

.option trtol=1
.tran 5p @STOP@ 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck1g ck250 tx_ser dq
run
rusage all
wrdata write_path.txt ck1g ck250 tx_ser dq
.endc
.end
