clock path from the RCK pads to the sampler clocks, VCTRL held at lock
.include @HEADER@
.include @CELLS@
.include @LEVELS@
.include @CHANNEL@

* SUPPLIES
vrx vddrx 0 {vdd}
vq vddq 0 {vdd}

* MEMORY END AND RCK PAIR
* 40 ohm drivers with 80 ps edges and 200 fF of pad, through the channel's RCK pair. Both lines
* start high, as in the lane's read deck, so that the channel starts settled at VDD; the first
* differential rising edge comes at 0.5 ns.
vsrc_t src_t 0 pulse({vdd} 0 1.0n 80p 80p 420p 1n)
vsrc_c src_c 0 pulse({vdd} 0 0.5n 80p 80p 420p 1n)
r_t_far rck_t_far src_t 40
r_c_far rck_c_far src_c 40
c_t_far rck_t_far 0 200f
c_c_far rck_c_far 0 200f
xchanck rck_t rck_c rck_t_far rck_c_far 0 chanck

* RECEIVER, DLL AND CK1G LOADS
* VCTRL is held at the value that the start-up run of this corner locked to, so the DLL's pump
* and detectors load ck1g and VCTRL but do not move it.
xrck rck_t rck_c ck1g vddrx vddq 0 fradq_rck
vhold vctrl 0 @VCTRL@
xdll ck1g 0 0 0 0 0 0 dll_pd dll_pd3 vctrl vbp vddrx 0 dll
xload ck1g vctrl vbp vddrx 0 fradq_ck1g_load

* PADDING CELLS AND SLAVED LINE
xtaps ck1g vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddrx 0 fradq_taps

* DIVIDERS
* The dividers take their reset from rst_n through the slice's inverter and the deserialisers from
* rx_rst, as in fradq_clock and fradq_read. Both are released at 3 ns.
vrst_n rst_n_src 0 pwl(0 0 3n 0 3.04n {vdd})
rrst_n rst_n_src rst_n 200
xrst_inv rst_n div_rst vddrx 0 inv1
cw_div_rst div_rst 0 5f $ wire estimate
xckdiv ck1g div_rst ck250 ck125 vddrx 0 ckdiv
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.04n 0)
rrst rst_src rx_rst 200
xload250 ck250 load250 vddrx 0 inv4
xload125 ck125 load125 vddrx 0 inv4

* TAP MUXES
* The data mux passes tap 9 and the edge mux tap 5, the reset taps (CLOCK_DATA_TAP and CLOCK_EDGE_TAP
* in model/characterise.py). The mux15 that the deck includes is bench/decks.py live_mux's: whole gates
* on taps 5 and 9, the load cell on the others, which only hold their disabled state (lane-cost note).
vsel_on sel_on 0 {vdd}
xmux_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ 0 0 0 0 0 0 0 0 0 sel_on 0 0 0 0 0 sck_d vddrx 0 mux15
xmux_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ 0 0 0 0 0 sel_on 0 0 0 0 0 0 0 0 0 sck_e vddrx 0 mux15
@MUX_START@
cw_sck_d sck_d 0 5f $ wire estimate
cw_sck_e sck_e 0 5f $ wire estimate

* SAMPLERS AND DESERIALISERS
* Static inputs, because only their clock pins matter here.
vdq dq 0 {0.75 * vdd}
vref vref 0 {0.686 * vdd}
xslicer_d dq vref sck_d q_d qb_d vddrx 0 sampler
xslicer_e dq vref sck_e q_e qb_e vddrx 0 sampler
xdeser_d q_d sck_d ck250 rx_rst rx_data0 rx_data1 rx_data2 rx_data3 vddrx 0 deser4
xdeser_e q_e sck_d ck250 rx_rst rx_edge0 rx_edge1 rx_edge2 rx_edge3 vddrx 0 deser4e

* START VALUES
* The deck starts from its settled state with the operating point skipped, which took ngspice
* 160 s at ff_cold and could leave the tap gates' flops at either level (clock path start note). The
* supplies, the DLL's pMOS bias and the channel start at their values, every tap gate as its
* steady enable leaves it, and the rest settles within the first clock edges.
.ic v(vddrx)={vdd} v(vddq)={vdd} v(vbp)=@VBP@
@CHANNEL_START@
.option trtol=1
.tran 5p @STOP@ 0 10p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rck_t rck_c ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 sck_d sck_e ck250
run
rusage all
wrdata clock_path.txt rck_t rck_c ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 sck_d sck_e ck250
.endc
.end
