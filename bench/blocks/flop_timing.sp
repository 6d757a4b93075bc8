setup and clock to q of the deserialiser's flops, data edges staggered against one clock
.include @HEADER@
.include @CELLS@

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK
* Rising edges near 1, 2 and 3 ns at the flops, each pair clocked by an inv1 of its own from a
* common inv4, as sck_b clocks the take flop and the counter. The edge at 1 ns clears every flop
* before the staggered data arrives.
vclock clock_src 0 pulse(0 {vdd} 0.85n 40p 40p 460p 1n)
rclock clock_src clock_in 200
xclock clock_in clock_b vdd 0 inv4
cw_clock clock_b 0 20f $ wire estimate

* STAGGERED FLOPS
* Instance i sees its data rise ahead of the first clock edge and fall ahead of the second by the
* i-th offset, as dffrq takes the release and dffq takes the word.
@STAGGER@

.tran 2p 3.8n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata flop_timing.txt @VECTORS@
.endc
.end
