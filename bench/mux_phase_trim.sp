clock path alone with VCTRL held, for the master line's delay at one VCTRL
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

* CLOCK PATH
* Receiver, buffer, DLL with the ck1g loads of the byte lane, padding cells, slaved line and
* dividers, as in the read path. The pump is held at code 0, so the filter capacitor holds VCTRL
* at its start value.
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
vrst_n rst_n_src 0 pwl(0 0 3n 0 3.04n {vdd})
r_rst_n rst_n_src rst_n 200
xload_pd dll_pd load_pd vddrx 0 inv1
xload_pd3 dll_pd3 load_pd3 vddrx 0 inv1

* LOADS
* The logic's clock inputs. The master line's delay does not see the slaved taps' loads.
xload_250 ck250 load_250 vddrx 0 inv4
xload_125 ck125 load_125 vddrx 0 inv4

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
