.include spice/madstep_channel.spice
.include spice/madstep_biasdist.spice
.include spice/madstep_decap.spice

.subckt madstep_array vdd vss ibias vrefl vrefh
+ in0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 en0 tot0
+ in1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 en1 tot1
+ in2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 en2 tot2
+ in3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 en3 tot3
* BIAS
Xbiasdist vdd vss ibias ibias0 ibias1 ibias2 ibias3 madstep_biasdist

* CHANNELS
Xch0 vdd vss ibias0 vrefl vrefh in0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 en0 tot0 madstep_channel
Xch1 vdd vss ibias1 vrefl vrefh in1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 en1 tot1 madstep_channel
Xch2 vdd vss ibias2 vrefl vrefh in2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 en2 tot2 madstep_channel
Xch3 vdd vss ibias3 vrefl vrefh in3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 en3 tot3 madstep_channel

* SUPPLY DECOUPLING
Xdecap vdd vss madstep_decap
.ends madstep_array
