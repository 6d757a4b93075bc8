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
* Each tap drives a data and an edge tap gate, as in the lane.
xgd0 t0 0 gd0 vdd 0 tapgate
xge0 t0 0 ge0 vdd 0 tapgate
xgd1 t1 0 gd1 vdd 0 tapgate
xge1 t1 0 ge1 vdd 0 tapgate
xgd2 t2 0 gd2 vdd 0 tapgate
xge2 t2 0 ge2 vdd 0 tapgate
xgd3 t3 0 gd3 vdd 0 tapgate
xge3 t3 0 ge3 vdd 0 tapgate
xgd4 t4 0 gd4 vdd 0 tapgate
xge4 t4 0 ge4 vdd 0 tapgate
xgd5 t5 0 gd5 vdd 0 tapgate
xge5 t5 0 ge5 vdd 0 tapgate
xgd6 t6 0 gd6 vdd 0 tapgate
xge6 t6 0 ge6 vdd 0 tapgate
xgd7 t7 0 gd7 vdd 0 tapgate
xge7 t7 0 ge7 vdd 0 tapgate
xgd8 t8 0 gd8 vdd 0 tapgate
xge8 t8 0 ge8 vdd 0 tapgate
xgd9 t9 0 gd9 vdd 0 tapgate
xge9 t9 0 ge9 vdd 0 tapgate
xgd10 t10 0 gd10 vdd 0 tapgate
xge10 t10 0 ge10 vdd 0 tapgate
xgd11 t11 0 gd11 vdd 0 tapgate
xge11 t11 0 ge11 vdd 0 tapgate
xgd12 t12 0 gd12 vdd 0 tapgate
xge12 t12 0 ge12 vdd 0 tapgate
xgd13 t13 0 gd13 vdd 0 tapgate
xge13 t13 0 ge13 vdd 0 tapgate
xgd14 t14 0 gd14 vdd 0 tapgate
xge14 t14 0 ge14 vdd 0 tapgate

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
