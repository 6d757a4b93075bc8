.subckt fradq_clock rck_t rck_c dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3 rx_rst
+ ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck250 ck125 vddrx vddq vss

* RCK PADS
xesd_t rck_t vddq vss padesd
xesd_c rck_c vddq vss padesd
xterm_t rck_t vddq vddq vss rterm
xterm_c rck_c vddq vddq vss rterm

* RECEIVER AND BUFFER
xclkrx rck_t rck_c ck_rx vddrx vss clkrx
cw_ck_rx ck_rx vss 5f $ wire estimate
xckbuf ck_rx ck1g vddrx vss ckbuf
cw_ck1g ck1g vss 40f $ wire estimate

* DLL
xdll ck1g dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3 vctrl vbp vddrx vss dll
cw_vctrl vctrl vss 20f $ wire estimate
cw_vbp vbp vss 20f $ wire estimate

* FRONT CELLS OF THE OTHER SEVEN LINES
* They load ck1g as in a byte lane, so the buffer delay and the centre tap are the byte lane's.
xfront1 ck1g front1 front_tap1 vctrl vbp vddrx vss dlycell
xfront2 ck1g front2 front_tap2 vctrl vbp vddrx vss dlycell
xfront3 ck1g front3 front_tap3 vctrl vbp vddrx vss dlycell
xfront4 ck1g front4 front_tap4 vctrl vbp vddrx vss dlycell
xfront5 ck1g front5 front_tap5 vctrl vbp vddrx vss dlycell
xfront6 ck1g front6 front_tap6 vctrl vbp vddrx vss dlycell
xfront7 ck1g front7 front_tap7 vctrl vbp vddrx vss dlycell

* CLOCK INSERTION
* The number of slaved cells ahead of the line sets the tap at which a skew-free bit centres.
* Four comes from tap 0 landing 498 ps after the RCK edge in the DLL run at tt with seven cells,
* and a tap mux delay of about 250 ps that is still to be measured.
xins1 ck1g ins1 ins_tap1 vctrl vbp vddrx vss dlycell
xins2 ins1 ins2 ins_tap2 vctrl vbp vddrx vss dlycell
xins3 ins2 ins3 ins_tap3 vctrl vbp vddrx vss dlycell
xins4 ins3 ins_out ins_tap4 vctrl vbp vddrx vss dlycell

* SLAVED LINE
xline ins_out vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddrx vss line15
cw_t0 t0 vss 5f $ wire estimate
cw_t1 t1 vss 5f $ wire estimate
cw_t2 t2 vss 5f $ wire estimate
cw_t3 t3 vss 5f $ wire estimate
cw_t4 t4 vss 5f $ wire estimate
cw_t5 t5 vss 5f $ wire estimate
cw_t6 t6 vss 5f $ wire estimate
cw_t7 t7 vss 5f $ wire estimate
cw_t8 t8 vss 5f $ wire estimate
cw_t9 t9 vss 5f $ wire estimate
cw_t10 t10 vss 5f $ wire estimate
cw_t11 t11 vss 5f $ wire estimate
cw_t12 t12 vss 5f $ wire estimate
cw_t13 t13 vss 5f $ wire estimate
cw_t14 t14 vss 5f $ wire estimate

* DIVIDERS
xckdiv ck1g rx_rst ck250 ck125 vddrx vss ckdiv
.ends

.subckt fradq_lane dq rck_t rck_c
+ dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3
+ rx_up_d rx_dn_d rx_up_e rx_dn_e rx_rst odt_en vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ rx_data3 rx_data2 rx_data1 rx_data0 rx_edge3 rx_edge2 rx_edge1 rx_edge0
+ tx_data3 tx_data2 tx_data1 tx_data0 tx_oe drv_pd_code5 drv_pd_code4 drv_pd_code3 drv_pd_code2 drv_pd_code1 drv_pd_code0 drv_pu_code5 drv_pu_code4 drv_pu_code3 drv_pu_code2 drv_pu_code1 drv_pu_code0
+ ck250 ck125 vddrx vddtx vddq vss

* CLOCKS
xclock rck_t rck_c dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3 rx_rst
+ ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck250 ck125 vddrx vddq vss fradq_clock

* DQ PAD
xesd_dq dq vddq vss padesd
xterm_dq dq odt_en vddq vss rterm
cw_dq dq vss 10f $ wire estimate

* VREF
xladder vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vref vddrx vss vrefladder
cw_vref vref vss 10f $ wire estimate
xfilter vref vref_b vddrx vss vreffilt

* SAMPLERS
xslicer_d dq vref_b sck_d q_d qb_d vddrx vss sampler
xslicer_e dq vref_b sck_e q_e qb_e vddrx vss sampler

* TAP MUXES
xmux_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 rx_up_d rx_dn_d rx_rst sck_d vddrx vss mux15_d
xmux_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 rx_up_e rx_dn_e rx_rst sck_e vddrx vss mux15_e
cw_sck_d sck_d vss 5f $ wire estimate
cw_sck_e sck_e vss 5f $ wire estimate

* DESERIALISERS
xdeser_d q_d sck_d ck250 rx_rst rx_data0 rx_data1 rx_data2 rx_data3 vddrx vss deser4
xdeser_e q_e sck_d ck250 rx_rst rx_edge0 rx_edge1 rx_edge2 rx_edge3 vddrx vss deser4e

* WRITE PATH
* The serialiser shares the divider reset, because the port list has no reset of its own for the clocks.
xser ck1g ck250 tx_data0 tx_data1 tx_data2 tx_data3 rx_rst tx_ser vddtx vss ser4
cw_ser tx_ser vss 5f $ wire estimate
xdrv tx_ser tx_oe drv_pd_code5 drv_pd_code4 drv_pd_code3 drv_pd_code2 drv_pd_code1 drv_pd_code0 drv_pu_code5 drv_pu_code4 drv_pu_code3 drv_pu_code2 drv_pu_code1 drv_pu_code0 dq vddq vss drv
.ends
