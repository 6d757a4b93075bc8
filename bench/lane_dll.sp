fradq lane clock path and DLL from start-up
@INCLUDES@

* SUPPLIES
* The decks skip the operating point, which the whole lane reaches only by slow gmin stepping,
* and power up from zero with every reset held.
vrx vddrx 0 pwl(0 0 @RAMP@ {vdd})
vq vddq 0 pwl(0 0 @RAMP@ {vdd})
vbench vdd_bench 0 pwl(0 0 @RAMP@ {vdd})

* CLOCK PATH, DLL AND LINE
xclock rck_t rck_c dll_rst dll_force_slow cp3 cp2 cp1 cp0 dll_pd dll_pd3 rx_rst
+ ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck250 ck125 vddrx vddq 0 fradq_clock
xload_125 ck125 load_125 vdd_bench 0 inv4
xload_250 ck250 load_250 vdd_bench 0 inv4

* MEMORY END
* The RCK drivers reach the pads without the channel. The lock point depends on the period alone,
* and the channel ladder would cost more CPU time than the whole start-up.
c_t rck_t 0 200f
c_c rck_c 0 200f
r_t rck_t src_t 40
r_c rck_c src_c 40

* START-UP SEQUENCER STAND-IN
* XSPICE on the lane's CK125 in place of the logic. dll_rst pulls VCTRL to VDD, force_slow then holds
* with code 2 until the detector reads early on eight CK125 edges in a row, and the loop closes with
* code 15. After four reversals of the detector the code drops to 1 for tracking.
.model sq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model sq_dff d_dff(clk_delay=200p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model sq_and d_and(rise_delay=1p fall_delay=1p)
.model sq_or d_or(rise_delay=1p fall_delay=1p)
.model sq_nor d_nor(rise_delay=1p fall_delay=1p)
.model sq_xor d_xor(rise_delay=1p fall_delay=1p)
.model sq_inv d_inverter(rise_delay=1p fall_delay=1p)
abridge [ck125 dll_pd dll_rst] [sq_ck sq_pd sq_rst] sq_adc
@SEQUENCER@

* STIMULUS
@STIMULUS@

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
