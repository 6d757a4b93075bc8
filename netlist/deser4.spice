* DESERIALISER
.subckt deser4 d sck ck250 rst q0 q1 q2 q3 vdd vss

* release
* The release is launched on the common CK250 and taken on the falling edge of sck, which
* at tap 9 lies about half a UI from the launch, then once more on the rising edge.
* Every bit's divider therefore leaves reset on the same sck edge of the RCK cycle.
Xsck_inv sck sck_b vdd vss inv1
Xrelease_launch vdd ck250 rst release0 release0_b vdd vss dffr
Xrelease_take release0 sck_b rst release1 release1_b vdd vss dffr
Xrelease_hold release1 sck rst release2 release2_b vdd vss dffr

* divide by four (CK250_b)
Xcount_a ck250_b_b sck release2_b count_a count_a_b vdd vss dffr
Xcount_b count_a sck release2_b ck250_b ck250_b_b vdd vss dffr
Xload_nor count_a ck250_b load vdd vss nor2

* shift register
Xshift0 d sck rst shift0 shift0_b vdd vss dffr
Xshift1 shift0 sck rst shift1 shift1_b vdd vss dffr
Xshift2 shift1 sck rst shift2 shift2_b vdd vss dffr
Xshift3 shift2 sck rst shift3 shift3_b vdd vss dffr

* word held for 4 UI
* The word register runs on sck with a load enable from the divider, not on CK250_b itself,
* to avoid a race between the divider edge and the shift register it samples.
Xword_mux0 word0 shift3 load word_next0 vdd vss mux2
Xword_mux1 word1 shift2 load word_next1 vdd vss mux2
Xword_mux2 word2 shift1 load word_next2 vdd vss mux2
Xword_mux3 word3 shift0 load word_next3 vdd vss mux2
Xword0 word_next0 sck rst word0 word0_b vdd vss dffr
Xword1 word_next1 sck rst word1 word1_b vdd vss dffr
Xword2 word_next2 sck rst word2 word2_b vdd vss dffr
Xword3 word_next3 sck rst word3 word3_b vdd vss dffr
Cw_word0 word0 vss 5f $ wire estimate
Cw_word1 word1 vss 5f $ wire estimate
Cw_word2 word2 vss 5f $ wire estimate
Cw_word3 word3 vss 5f $ wire estimate

* capture on common CK250
* The word loads on the sck edge one after the divider wraps, which is RCK edge 4m+1 plus
* the tap. Over taps 0..14 it changes between 1.0 and 2.75 UI after a CK250 rising edge,
* plus the mux and flop delay, and the rising edge of CK250 falls in the middle of the
* 2.25 UI that stay. No extra retiming stage is needed.
Xcapture0 word0 ck250 rst q0 q0_b vdd vss dffr
Xcapture1 word1 ck250 rst q1 q1_b vdd vss dffr
Xcapture2 word2 ck250 rst q2 q2_b vdd vss dffr
Xcapture3 word3 ck250 rst q3 q3_b vdd vss dffr
.ends

* EDGE DESERIALISER
* The edge sampler runs half a UI before or after the data sampler (tap k-4, or k+4 below
* tap 4), so its output changes a sampler delay after the data sck falls. It is retimed on
* that falling edge, which puts the same boundary between bits n-1 and n into the same
* word slot in both cases, and then deserialised on the data sck like the data.
.subckt deser4e d sck ck250 rst q0 q1 q2 q3 vdd vss
Xsck_inv sck sck_b vdd vss inv1
Xretime d sck_b rst edge edge_b vdd vss dffr
Xdeser edge sck ck250 rst q0 q1 q2 q3 vdd vss deser4
.ends
