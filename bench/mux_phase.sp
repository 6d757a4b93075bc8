tap mux enables launched on CK250 against the taps at the sampling flops
.include @HEADER@
.include @CELLS@
.include @LEVELS@
.include @CHANNEL@
.include @LOGIC_CELLS@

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

* CLOCK PATH
* Receiver, buffer, DLL with the ck1g loads of the byte lane, padding cells, slaved line and
* dividers, as in the read path. The pump is held at code 0, so the filter capacitor holds VCTRL
* where the trim runs put it, at the start-up run's lock delay of the master line. At the
* tracking code the bang-bang loop moves the line by up to 20 ps over tens of ns, which belongs
* to the jitter and would take hundreds of ns to average out.
xclock rck_t rck_c dll_rst dll_force_slow cp3 cp2 cp1 cp0 dll_pd dll_pd3 rst_n
+ ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck250 ck125 vddrx vddq 0 fradq_clock
.ic v(xclock.vctrl)=@VCTRL@ v(xclock.vbp)=@VBP@

* DLL AND DIVIDER CONTROLS
vlow low 0 0
vhigh high 0 {vdd}
r_dll_rst low dll_rst 200
r_force low dll_force_slow 200
r_cp3 low cp3 200
r_cp2 low cp2 200
r_cp1 low cp1 200
r_cp0 low cp0 200
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.04n 0)
r_rx_rst rst_src rx_rst 200
vrst_n rst_n_src 0 pwl(0 0 3n 0 3.04n {vdd})
r_rst_n rst_n_src rst_n 200
xload_pd dll_pd load_pd vddrx 0 inv1
xload_pd3 dll_pd3 load_pd3 vddrx 0 inv1

* ENABLE FLOPS OF THE LOGIC
* One flop of the logic's enable register for each tap, clocked by CK250 as it leaves the
* divider. Each toggles on every CK250 rising edge, so each enable rises and falls in turn.
xen0 ck250 en_next0 high 0 0 vddrx vddrx e0 sky130_fd_sc_hd__dfrtp_1
xen1 ck250 en_next1 high 0 0 vddrx vddrx e1 sky130_fd_sc_hd__dfrtp_1
xen2 ck250 en_next2 high 0 0 vddrx vddrx e2 sky130_fd_sc_hd__dfrtp_1
xen3 ck250 en_next3 high 0 0 vddrx vddrx e3 sky130_fd_sc_hd__dfrtp_1
xen4 ck250 en_next4 high 0 0 vddrx vddrx e4 sky130_fd_sc_hd__dfrtp_1
xen5 ck250 en_next5 high 0 0 vddrx vddrx e5 sky130_fd_sc_hd__dfrtp_1
xen6 ck250 en_next6 high 0 0 vddrx vddrx e6 sky130_fd_sc_hd__dfrtp_1
xen7 ck250 en_next7 high 0 0 vddrx vddrx e7 sky130_fd_sc_hd__dfrtp_1
xen8 ck250 en_next8 high 0 0 vddrx vddrx e8 sky130_fd_sc_hd__dfrtp_1
xen9 ck250 en_next9 high 0 0 vddrx vddrx e9 sky130_fd_sc_hd__dfrtp_1
xen10 ck250 en_next10 high 0 0 vddrx vddrx e10 sky130_fd_sc_hd__dfrtp_1
xen11 ck250 en_next11 high 0 0 vddrx vddrx e11 sky130_fd_sc_hd__dfrtp_1
xen12 ck250 en_next12 high 0 0 vddrx vddrx e12 sky130_fd_sc_hd__dfrtp_1
xen13 ck250 en_next13 high 0 0 vddrx vddrx e13 sky130_fd_sc_hd__dfrtp_1
xen14 ck250 en_next14 high 0 0 vddrx vddrx e14 sky130_fd_sc_hd__dfrtp_1
xtoggle0 e0 0 0 vddrx vddrx en_next0 sky130_fd_sc_hd__inv_1
xtoggle1 e1 0 0 vddrx vddrx en_next1 sky130_fd_sc_hd__inv_1
xtoggle2 e2 0 0 vddrx vddrx en_next2 sky130_fd_sc_hd__inv_1
xtoggle3 e3 0 0 vddrx vddrx en_next3 sky130_fd_sc_hd__inv_1
xtoggle4 e4 0 0 vddrx vddrx en_next4 sky130_fd_sc_hd__inv_1
xtoggle5 e5 0 0 vddrx vddrx en_next5 sky130_fd_sc_hd__inv_1
xtoggle6 e6 0 0 vddrx vddrx en_next6 sky130_fd_sc_hd__inv_1
xtoggle7 e7 0 0 vddrx vddrx en_next7 sky130_fd_sc_hd__inv_1
xtoggle8 e8 0 0 vddrx vddrx en_next8 sky130_fd_sc_hd__inv_1
xtoggle9 e9 0 0 vddrx vddrx en_next9 sky130_fd_sc_hd__inv_1
xtoggle10 e10 0 0 vddrx vddrx en_next10 sky130_fd_sc_hd__inv_1
xtoggle11 e11 0 0 vddrx vddrx en_next11 sky130_fd_sc_hd__inv_1
xtoggle12 e12 0 0 vddrx vddrx en_next12 sky130_fd_sc_hd__inv_1
xtoggle13 e13 0 0 vddrx vddrx en_next13 sky130_fd_sc_hd__inv_1
xtoggle14 e14 0 0 vddrx vddrx en_next14 sky130_fd_sc_hd__inv_1

* enable wires
* About 300 um of routing from the logic's edge to the mux.
cw_e0 e0 0 40f $ wire estimate
cw_e1 e1 0 40f $ wire estimate
cw_e2 e2 0 40f $ wire estimate
cw_e3 e3 0 40f $ wire estimate
cw_e4 e4 0 40f $ wire estimate
cw_e5 e5 0 40f $ wire estimate
cw_e6 e6 0 40f $ wire estimate
cw_e7 e7 0 40f $ wire estimate
cw_e8 e8 0 40f $ wire estimate
cw_e9 e9 0 40f $ wire estimate
cw_e10 e10 0 40f $ wire estimate
cw_e11 e11 0 40f $ wire estimate
cw_e12 e12 0 40f $ wire estimate
cw_e13 e13 0 40f $ wire estimate
cw_e14 e14 0 40f $ wire estimate

* OTHER CK250 AND CK125 LOADS
* The capture and release flops of the data and edge deserialisers, and the logic's CK125 input.
xcap_d0 0 ck250 cap_d0 vddrx 0 dffq
xcap_d1 0 ck250 cap_d1 vddrx 0 dffq
xcap_d2 0 ck250 cap_d2 vddrx 0 dffq
xcap_d3 0 ck250 cap_d3 vddrx 0 dffq
xcap_e0 0 ck250 cap_e0 vddrx 0 dffq
xcap_e1 0 ck250 cap_e1 vddrx 0 dffq
xcap_e2 0 ck250 cap_e2 vddrx 0 dffq
xcap_e3 0 ck250 cap_e3 vddrx 0 dffq
xrelease_d high ck250 rx_rst release_d vddrx 0 dffrq
xrelease_e high ck250 rx_rst release_e vddrx 0 dffrq
xload_125 ck125 load_125 vddrx 0 inv4

* TAP MUXES
* The data mux takes the toggling enables. The edge mux holds its reset tap and stands for the
* second mux on every tap.
xmux_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 sck_d vddrx 0 mux15
r_edge_on high edge_on 1k
xmux_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ low low low low low edge_on low low low low low low low low low sck_e vddrx 0 mux15
cw_sck_d sck_d 0 5f $ wire estimate
cw_sck_e sck_e 0 5f $ wire estimate

* SAMPLERS AND DESERIALISER CLOCK PINS
* Static inputs, because only their clock pins matter here. Each deserialiser's eleven flop
* clock inputs and inverters load sck_d about as much as seven inv4 inputs.
vdq dq 0 {0.75 * vdd}
vref vref 0 {0.686 * vdd}
xslicer_d dq vref sck_d q_d qb_d vddrx 0 sampler
xslicer_e dq vref sck_e q_e qb_e vddrx 0 sampler
xdeser_clock0 sck_d deser_clock0 vddrx 0 inv4
xdeser_clock1 sck_d deser_clock1 vddrx 0 inv4
xdeser_clock2 sck_d deser_clock2 vddrx 0 inv4
xdeser_clock3 sck_d deser_clock3 vddrx 0 inv4
xdeser_clock4 sck_d deser_clock4 vddrx 0 inv4
xdeser_clock5 sck_d deser_clock5 vddrx 0 inv4
xdeser_clock6 sck_d deser_clock6 vddrx 0 inv4
xdeser_clock7 sck_d deser_clock7 vddrx 0 inv4
xdeser_clock8 sck_d deser_clock8 vddrx 0 inv4
xdeser_clock9 sck_d deser_clock9 vddrx 0 inv4
xdeser_clock10 sck_d deser_clock10 vddrx 0 inv4
xdeser_clock11 sck_d deser_clock11 vddrx 0 inv4
xdeser_clock12 sck_d deser_clock12 vddrx 0 inv4
xdeser_clock13 sck_d deser_clock13 vddrx 0 inv4

* START
* The deck starts from its operating point with both RCK lines high, so that the channel, the
* receiver and the DLL's pump and filter start settled at the state from which the first
* differential edge comes at 0.5 ns, as in the lane's read deck.
.option trtol=1
.tran 5p @STOP@ 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVES@
run
rusage all
linearize @SAVES@
wrdata @WAVES@ @SAVES@
.endc
.end
