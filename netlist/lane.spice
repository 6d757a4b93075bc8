* RCK FRONT END
.subckt fradq_rck rck_t rck_c ck1g vddrx vddq vss
xesd_t rck_t vddq vss padesd
xesd_c rck_c vddq vss padesd
xterm_t rck_t vddq vddq vss rterm
xterm_c rck_c vddq vddq vss rterm
xclkrx rck_t rck_c ck_rx vddrx vss clkrx
cw_ck_rx ck_rx vss 5f $ wire estimate
xckbuf ck_rx ck1g vddrx vss ckbuf
cw_ck1g ck1g vss 40f $ wire estimate
.ends

* CK1G LOADS OF THE BYTE LANE
* The DLL's front cell and the front cells of the other seven lines load ck1g as in a byte lane,
* so the buffer edge and the clock insertion are the byte lane's.
.subckt fradq_ck1g_load ck1g vctrl vbp vddrx vss
xfront0 ck1g front0 front_tap0 vctrl vbp vddrx vss dlycell
xfront1 ck1g front1 front_tap1 vctrl vbp vddrx vss dlycell
xfront2 ck1g front2 front_tap2 vctrl vbp vddrx vss dlycell
xfront3 ck1g front3 front_tap3 vctrl vbp vddrx vss dlycell
xfront4 ck1g front4 front_tap4 vctrl vbp vddrx vss dlycell
xfront5 ck1g front5 front_tap5 vctrl vbp vddrx vss dlycell
xfront6 ck1g front6 front_tap6 vctrl vbp vddrx vss dlycell
.ends

* CLOCK INSERTION AND SLAVED LINE
* The slaved padding cells ahead of the line set the tap at which a skew-free bit is sampled at
* its centre. Three put it at tap 8.7 at tt with the receiver, buffer and tap mux as built (two
* gave 9.7 in the lane's eye scan).
.subckt fradq_taps ck1g vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddrx vss
xins1 ck1g ins1 ins_tap1 vctrl vbp vddrx vss dlycell
xins2 ins1 ins2 ins_tap2 vctrl vbp vddrx vss dlycell
xins3 ins2 ins_out ins_tap3 vctrl vbp vddrx vss dlycell
xline ins_out vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddrx vss line15
.ends

* CLOCK PATH
* RCK pads, receiver, buffer, DLL, the clock insertion and one slaved line, and the dividers.
.subckt fradq_clock rck_t rck_c dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3 rst_n
+ ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck250 ck125 vddrx vddq vss
xrck rck_t rck_c ck1g vddrx vddq vss fradq_rck
xdll ck1g dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3 vctrl vbp vddrx vss dll
cw_vctrl vctrl vss 20f $ wire estimate
cw_vbp vbp vss 20f $ wire estimate
xload ck1g vctrl vbp vddrx vss fradq_ck1g_load

* CLOCK INSERTION AND SLAVED LINE
xtaps ck1g vctrl vbp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddrx vss fradq_taps

* DIVIDERS
* The dividers leave reset with rst_n, not with rx_rst, because the logic runs on CK125 and CK250
* and holds rx_rst high until training lowers it. rst_n is released without regard to ck1g. That
* is safe, because every divider state lies on its cycle and ck125 changes only as ck250 rises, so
* a flop that misses the first edge moves only the dividers' phase.
xrst_inv rst_n div_rst vddrx vss inv1
cw_div_rst div_rst vss 5f $ wire estimate
xckdiv ck1g div_rst ck250 ck125 vddrx vss ckdiv
.ends

* DQ PAD AND ITS RECEIVE BLOCKS
* ESD, termination and both samplers, each with its own VREF. The driver is added by the level above.
.subckt fradq_dq dq odt_en vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ vref_edge_code5 vref_edge_code4 vref_edge_code3 vref_edge_code2 vref_edge_code1 vref_edge_code0
+ sck_d sck_e q_d q_e vddrx vddq vss
xesd_dq dq vddq vss padesd
xterm_dq dq odt_en vddq vss rterm
cw_dq dq vss 10f $ wire estimate

* VREF
xvref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ vref_edge_code5 vref_edge_code4 vref_edge_code3 vref_edge_code2 vref_edge_code1 vref_edge_code0
+ vref vref_e vddrx vss fradq_vref_pair
cw_vref vref vss 10f $ wire estimate
cw_vref_e vref_e vss 10f $ wire estimate
xfilter vref vref_b vddrx vss vreffilt
xfilter_e vref_e vref_e_b vddrx vss vreffilt

* SAMPLERS
xslicer_d dq vref_b sck_d q_d qb_d vddrx vss sampler
xslicer_e dq vref_e_b sck_e q_e qb_e vddrx vss sampler
.ends

* IDLE DRIVER
* During reads every leg is off and its gate sits at the rail that its pre-driver holds, so the
* legs alone stand for the driver's load on the pad.
.subckt fradq_idle_drv dq vddq vss
xlegs_pd vss vss vss vss vss vss dq vddq vss drvpd
xlegs_pu vddq vddq vddq vddq vddq vddq dq vddq vss drvpu
cw_pad dq vss 15f $ wire estimate
.ends

* READ PATH
* The whole read path with the idle driver as part of the pad's load.
.subckt fradq_read dq rck_t rck_c
+ dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3
+ rx_sel_d0 rx_sel_d1 rx_sel_d2 rx_sel_d3 rx_sel_d4 rx_sel_d5 rx_sel_d6 rx_sel_d7
+ rx_sel_d8 rx_sel_d9 rx_sel_d10 rx_sel_d11 rx_sel_d12 rx_sel_d13 rx_sel_d14
+ rx_sel_e0 rx_sel_e1 rx_sel_e2 rx_sel_e3 rx_sel_e4 rx_sel_e5 rx_sel_e6 rx_sel_e7
+ rx_sel_e8 rx_sel_e9 rx_sel_e10 rx_sel_e11 rx_sel_e12 rx_sel_e13 rx_sel_e14
+ rst_n rx_rst odt_en vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ vref_edge_code5 vref_edge_code4 vref_edge_code3 vref_edge_code2 vref_edge_code1 vref_edge_code0
+ rx_data3 rx_data2 rx_data1 rx_data0 rx_edge3 rx_edge2 rx_edge1 rx_edge0
+ ck250 ck125 vddrx vddtx vddq vss
xclock rck_t rck_c dll_rst dll_force_slow dll_cp_code3 dll_cp_code2 dll_cp_code1 dll_cp_code0 dll_pd dll_pd3 rst_n
+ ck1g t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck250 ck125 vddrx vddq vss fradq_clock
xdq dq odt_en vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ vref_edge_code5 vref_edge_code4 vref_edge_code3 vref_edge_code2 vref_edge_code1 vref_edge_code0
+ sck_d sck_e q_d q_e vddrx vddq vss fradq_dq
xdrv dq vddq vss fradq_idle_drv

* TAP MUXES
xmux_d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ rx_sel_d0 rx_sel_d1 rx_sel_d2 rx_sel_d3 rx_sel_d4 rx_sel_d5 rx_sel_d6 rx_sel_d7
+ rx_sel_d8 rx_sel_d9 rx_sel_d10 rx_sel_d11 rx_sel_d12 rx_sel_d13 rx_sel_d14 sck_d vddrx vss mux15
xmux_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ rx_sel_e0 rx_sel_e1 rx_sel_e2 rx_sel_e3 rx_sel_e4 rx_sel_e5 rx_sel_e6 rx_sel_e7
+ rx_sel_e8 rx_sel_e9 rx_sel_e10 rx_sel_e11 rx_sel_e12 rx_sel_e13 rx_sel_e14 sck_e vddrx vss mux15
cw_sck_d sck_d vss 5f $ wire estimate
cw_sck_e sck_e vss 5f $ wire estimate

* DESERIALISERS
xdeser_d q_d sck_d ck250 rx_rst rx_data0 rx_data1 rx_data2 rx_data3 vddrx vss deser4
xdeser_e q_e sck_d ck250 rx_rst rx_edge0 rx_edge1 rx_edge2 rx_edge3 vddrx vss deser4e
.ends

* WRITE PATH
* The serialiser and driver with every receive-side load on the pad. The samplers' clocks are
* held low and the termination is off, as in a write. VCTRL of the ck1g loads is held by the
* DLL's own filter capacitor. Both VREF decoders take the write's one code.
.subckt fradq_write dq rck_t rck_c rst_n rx_rst
+ tx_data3 tx_data2 tx_data1 tx_data0 tx_oe drv_pd_code5 drv_pd_code4 drv_pd_code3 drv_pd_code2 drv_pd_code1 drv_pd_code0
+ drv_pu_code5 drv_pu_code4 drv_pu_code3 drv_pu_code2 drv_pu_code1 drv_pu_code0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 ck1g ck250 ck125 vddrx vddtx vddq vss
xrck rck_t rck_c ck1g vddrx vddq vss fradq_rck
xload ck1g vctrl vbp vddrx vss fradq_ck1g_load
xmaster ck1g master_out master_tap vctrl vbp vddrx vss dlycell
xins ck1g ins_out ins_tap vctrl vbp vddrx vss dlycell
xbias vctrl vbp vddrx vss dllbias
xfilter vctrl vss dllcap
xrst_inv rst_n div_rst vddrx vss inv1
cw_div_rst div_rst vss 5f $ wire estimate
xckdiv ck1g div_rst ck250 ck125 vddrx vss ckdiv

* SERIALISER
xser ck1g ck250 tx_data0 tx_data1 tx_data2 tx_data3 rx_rst tx_ser vddtx vss ser4
cw_ser tx_ser vss 5f $ wire estimate

* DRIVER AND PAD
xdrv tx_ser tx_oe drv_pd_code5 drv_pd_code4 drv_pd_code3 drv_pd_code2 drv_pd_code1 drv_pd_code0
+ drv_pu_code5 drv_pu_code4 drv_pu_code3 drv_pu_code2 drv_pu_code1 drv_pu_code0 dq vddq vss drv
xdq dq vss vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vss vss q_d q_e vddrx vddq vss fradq_dq
.ends

* NEIGHBOUR PAD
* A neighbouring slice's pad as the channel sees it during a read: ESD, termination, the idle
* driver's legs and the wire estimates of the slice's own pad. Its samplers' input gates (about 9 fF)
* are left out, so the neighbour needs no VREF or sampler clock.
.subckt fradq_pad_load pad odt_en vddq vss
xesd pad vddq vss padesd
xterm pad odt_en vddq vss rterm
cw_dq pad vss 10f $ wire estimate
xdrv pad vddq vss fradq_idle_drv
.ends
