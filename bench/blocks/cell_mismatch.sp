slaved delay cells with mismatch at the lock VCTRL
* ngspice keeps the first seed it is given, so the deck's own seed comes ahead of the header's.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=1
.include @CELLS@
.include @LEVELS@

* SUPPLY AND CLOCK
* The clock stands in for the buffer output (40 ps edges through 100 ohm).
vsupply vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rclock clocksrc ckin 100

* DLL AND ONE SLAVED LINE
* VCTRL is held at lock by a source and the pump is idle. The slaved line shares the DLL's bias as
* in the lane, and each of its cells 1 to 14 is one mismatch draw.
vhold vctrl 0 @VCTRL@
xdll ckin 0 0 0 0 0 0 dll_pd dll_pd3 vctrl vbp vdd 0 dll
xline ckin vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd 0 line15

* TAP LOADS
* Each tap drives the load of a data and an edge tap gate, disabled, as in the lane (tap load
* note).
xgd0 t0 vdd 0 tapload
xge0 t0 vdd 0 tapload
xgd1 t1 vdd 0 tapload
xge1 t1 vdd 0 tapload
xgd2 t2 vdd 0 tapload
xge2 t2 vdd 0 tapload
xgd3 t3 vdd 0 tapload
xge3 t3 vdd 0 tapload
xgd4 t4 vdd 0 tapload
xge4 t4 vdd 0 tapload
xgd5 t5 vdd 0 tapload
xge5 t5 vdd 0 tapload
xgd6 t6 vdd 0 tapload
xge6 t6 vdd 0 tapload
xgd7 t7 vdd 0 tapload
xge7 t7 vdd 0 tapload
xgd8 t8 vdd 0 tapload
xge8 t8 vdd 0 tapload
xgd9 t9 vdd 0 tapload
xge9 t9 vdd 0 tapload
xgd10 t10 vdd 0 tapload
xge10 t10 vdd 0 tapload
xgd11 t11 vdd 0 tapload
xge11 t11 vdd 0 tapload
xgd12 t12 vdd 0 tapload
xge12 t12 vdd 0 tapload
xgd13 t13 vdd 0 tapload
xge13 t13 vdd 0 tapload
xgd14 t14 vdd 0 tapload
xge14 t14 vdd 0 tapload

.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
tran 5p @STOP@ 0 10p
wrdata cell_mismatch.txt t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
rusage all
.endc
.end
