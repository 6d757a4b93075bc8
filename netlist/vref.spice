* VREF OF ONE SAMPLER PAIR
* The ladder with one decoder, for the benches that hold one VREF.
.subckt fradq_vref c5 c4 c3 c2 c1 c0 vref vdd vss
xladder
+ k[63] k[62] k[61] k[60] k[59] k[58] k[57] k[56] k[55] k[54] k[53] k[52] k[51] k[50] k[49] k[48]
+ k[47] k[46] k[45] k[44] k[43] k[42] k[41] k[40] k[39] k[38] k[37] k[36] k[35] k[34] k[33] k[32]
+ k[31] k[30] k[29] k[28] k[27] k[26] k[25] k[24] k[23] k[22] k[21] k[20] k[19] k[18] k[17] k[16]
+ k[15] k[14] k[13] k[12] k[11] k[10] k[9] k[8] k[7] k[6] k[5] k[4] k[3] k[2] k[1] k[0]
+ vdd vss vrefladder
xdecoder c5 c4 c3 c2 c1 c0
+ k[63] k[62] k[61] k[60] k[59] k[58] k[57] k[56] k[55] k[54] k[53] k[52] k[51] k[50] k[49] k[48]
+ k[47] k[46] k[45] k[44] k[43] k[42] k[41] k[40] k[39] k[38] k[37] k[36] k[35] k[34] k[33] k[32]
+ k[31] k[30] k[29] k[28] k[27] k[26] k[25] k[24] k[23] k[22] k[21] k[20] k[19] k[18] k[17] k[16]
+ k[15] k[14] k[13] k[12] k[11] k[10] k[9] k[8] k[7] k[6] k[5] k[4] k[3] k[2] k[1] k[0]
+ vref vdd vss vrefdec
.ends

* VREF OF THE DATA AND EDGE SAMPLERS
* Two decoders on one ladder: the data code and the edge code each select their own tap.
.subckt fradq_vref_pair c5 c4 c3 c2 c1 c0 e5 e4 e3 e2 e1 e0 vref vref_e vdd vss
xladder
+ k[63] k[62] k[61] k[60] k[59] k[58] k[57] k[56] k[55] k[54] k[53] k[52] k[51] k[50] k[49] k[48]
+ k[47] k[46] k[45] k[44] k[43] k[42] k[41] k[40] k[39] k[38] k[37] k[36] k[35] k[34] k[33] k[32]
+ k[31] k[30] k[29] k[28] k[27] k[26] k[25] k[24] k[23] k[22] k[21] k[20] k[19] k[18] k[17] k[16]
+ k[15] k[14] k[13] k[12] k[11] k[10] k[9] k[8] k[7] k[6] k[5] k[4] k[3] k[2] k[1] k[0]
+ vdd vss vrefladder
xdecoder c5 c4 c3 c2 c1 c0
+ k[63] k[62] k[61] k[60] k[59] k[58] k[57] k[56] k[55] k[54] k[53] k[52] k[51] k[50] k[49] k[48]
+ k[47] k[46] k[45] k[44] k[43] k[42] k[41] k[40] k[39] k[38] k[37] k[36] k[35] k[34] k[33] k[32]
+ k[31] k[30] k[29] k[28] k[27] k[26] k[25] k[24] k[23] k[22] k[21] k[20] k[19] k[18] k[17] k[16]
+ k[15] k[14] k[13] k[12] k[11] k[10] k[9] k[8] k[7] k[6] k[5] k[4] k[3] k[2] k[1] k[0]
+ vref vdd vss vrefdec
xdecoder_e e5 e4 e3 e2 e1 e0
+ k[63] k[62] k[61] k[60] k[59] k[58] k[57] k[56] k[55] k[54] k[53] k[52] k[51] k[50] k[49] k[48]
+ k[47] k[46] k[45] k[44] k[43] k[42] k[41] k[40] k[39] k[38] k[37] k[36] k[35] k[34] k[33] k[32]
+ k[31] k[30] k[29] k[28] k[27] k[26] k[25] k[24] k[23] k[22] k[21] k[20] k[19] k[18] k[17] k[16]
+ k[15] k[14] k[13] k[12] k[11] k[10] k[9] k[8] k[7] k[6] k[5] k[4] k[3] k[2] k[1] k[0]
+ vref_e vdd vss vrefdec
.ends
