fradq lane VREF network at the read deck's two codes, operating point
@INCLUDES@

* SUPPLIES
vrx vddrx 0 {vdd}
vground vss 0 0

* CODES
@CODES@

* VREF
* The lines of fradq_dq with its node and instance names, so that each node here is a node of the
* read deck's xlane.xdq.
xvref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ vref_edge_code5 vref_edge_code4 vref_edge_code3 vref_edge_code2 vref_edge_code1 vref_edge_code0
+ vref vref_e vddrx vss fradq_vref_pair
cw_vref vref vss 10f $ wire estimate
cw_vref_e vref_e vss 10f $ wire estimate
xfilter vref vref_b vddrx vss vreffilt
xfilter_e vref_e vref_e_b vddrx vss vreffilt

.control
set num_threads=1
op
print all > @TABLE@
rusage all
.endc
.end
