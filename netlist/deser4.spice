* DESERIALISER
.subckt deser4 d sck ck250 rst q0 q1 q2 q3 vdd vss
Xsck_inv sck sck_b vdd vss inv1

* release
* The release is launched on the common CK250 and taken on the falling edge of sck, which can
* come anywhere in the UI after the launch. The word clock then moves over one UI plus the tap
* span against CK250, and the counter phase leaves the capture edge in the rest of the word.
Xrelease_launch vdd ck250 rst release0 vdd vss dffrq
Xrelease_take release0 sck_b rst release1 vdd vss dffrq
Xrelease_inv release1 count_rst vdd vss inv1

* divide by four (CK250_b)
* The counter runs on the falling edge of sck, so count_a, the word clock, rises half a UI
* away from every shift of the data.
Xcount_a count_b_b sck_b count_rst count_a vdd vss dffrq
Xcount_b count_a sck_b count_rst count_b vdd vss dffrq
Xcount_inv count_b count_b_b vdd vss inv1
Cw_count_a count_a vss 4f $ wire estimate

* shift register
Xshift0 d sck shift0 vdd vss dffq
Xshift1 shift0 sck shift1 vdd vss dffq
Xshift2 shift1 sck shift2 vdd vss dffq
Xshift3 shift2 sck shift3 vdd vss dffq

* word held for 4 UI
Xword0 shift3 count_a word0 vdd vss dffq
Xword1 shift2 count_a word1 vdd vss dffq
Xword2 shift1 count_a word2 vdd vss dffq
Xword3 shift0 count_a word3 vdd vss dffq
Cw_word0 word0 vss 5f $ wire estimate
Cw_word1 word1 vss 5f $ wire estimate
Cw_word2 word2 vss 5f $ wire estimate
Cw_word3 word3 vss 5f $ wire estimate

* capture on common CK250
Xcapture0 word0 ck250 q0 vdd vss dffq
Xcapture1 word1 ck250 q1 vdd vss dffq
Xcapture2 word2 ck250 q2 vdd vss dffq
Xcapture3 word3 ck250 q3 vdd vss dffq
.ends

* EDGE DESERIALISER
* The edge sampler runs half a UI before or after the data sampler (tap k-4, or k+4 below
* tap 4), so its decision lands a sampler clock to q after its own edge, 250 to 420 ps over
* the corners near the threshold. It is retimed on the data sck delayed by four inverters,
* which puts the capture well inside the sample's UI at every corner and keeps the delay in
* step with the sampler's own slowing. The boundary between bits n-1 and n lands in the slot
* of bit n in both cases, and the sample is then deserialised on the data sck like the data.
.subckt deser4e d sck ck250 rst q0 q1 q2 q3 vdd vss
Xlate0 sck late0 vdd vss inv1
Xlate1 late0 late1 vdd vss inv1
Xlate2 late1 late2 vdd vss inv1
Xlate3 late2 sck_late vdd vss inv1
Xretime d sck_late edge vdd vss dffq
Xdeser edge sck ck250 rst q0 q1 q2 q3 vdd vss deser4
.ends
