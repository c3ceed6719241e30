* notch-relay transmitter
.include spice/serializer.sp
.include spice/ffe_mux.sp
.include spice/driver.sp
.include spice/calibration.sp

.subckt transmitter_core
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14
+ word15
+ ck0 ck90 ck180 ck270 reset ck1g5625
+ pre_s0 pre_b_s0 main_s0 main_b_s0 post_s0 post_b_s0
+ pre_s1 pre_b_s1 main_s1 main_b_s1 post_s1 post_b_s1
+ vdd vss

* word to four quarter-rate lanes
xserializer
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14
+ word15
+ ck0 ck90 ck180 ck270 reset lane0 lane1 lane2 lane3 cb0 cb90 cb180 cb270 ck1g5625 vdd vss
+ serializer

* true and complement taps on two segments
xffe_mux lane0 lane1 lane2 lane3 cb0 cb90 cb180 cb270
+ pre_s0 pre_b_s0 main_s0 main_b_s0 post_s0 post_b_s0
+ pre_s1 pre_b_s1 main_s1 main_b_s1 post_s1 post_b_s1
+ vdd vss ffe_mux

* wires from serializer to retiming, 20 um each
Cw_lane0 lane0 vss {3f*cap_scale}
Cw_lane1 lane1 vss {3f*cap_scale}
Cw_lane2 lane2 vss {3f*cap_scale}
Cw_lane3 lane3 vss {3f*cap_scale}

* buffered phases to the mux4s and latches, 30 um each
Cw_cb0 cb0 vss {4.5f*cap_scale}
Cw_cb90 cb90 vss {4.5f*cap_scale}
Cw_cb180 cb180 vss {4.5f*cap_scale}
Cw_cb270 cb270 vss {4.5f*cap_scale}

* tap lines from the tap buffers to the slice row, 10 um each
Cw_pre_s0 pre_s0 vss {1.5f*cap_scale}
Cw_pre_b_s0 pre_b_s0 vss {1.5f*cap_scale}
Cw_main_s0 main_s0 vss {1.5f*cap_scale}
Cw_main_b_s0 main_b_s0 vss {1.5f*cap_scale}
Cw_post_s0 post_s0 vss {1.5f*cap_scale}
Cw_post_b_s0 post_b_s0 vss {1.5f*cap_scale}
Cw_pre_s1 pre_s1 vss {1.5f*cap_scale}
Cw_pre_b_s1 pre_b_s1 vss {1.5f*cap_scale}
Cw_main_s1 main_s1 vss {1.5f*cap_scale}
Cw_main_b_s1 main_b_s1 vss {1.5f*cap_scale}
Cw_post_s1 post_s1 vss {1.5f*cap_scale}
Cw_post_b_s1 post_b_s1 vss {1.5f*cap_scale}

* returned word clock, 40 um to the logic's edge
Cw_ck1g5625 ck1g5625 vss {6f*cap_scale}
.ends transmitter_core

.subckt transmitter
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14
+ word15
+ ck0 ck90 ck180 ck270 reset ck1g5625
+ sel0_1 sel0_0 sel1_1 sel1_0 sel2_1 sel2_0 sel3_1 sel3_0 sel4_1 sel4_0 sel5_1 sel5_0 sel6_1 sel6_0
+ sel7_1 sel7_0 sel8_1 sel8_0 sel9_1 sel9_0 sel10_1 sel10_0 sel11_1 sel11_0 sel12_1 sel12_0 sel13_1
+ sel13_0 sel14_1 sel14_0 sel15_1 sel15_0 sel16_1 sel16_0 sel17_1 sel17_0 sel18_1 sel18_0 sel19_1
+ sel19_0 sel20_1 sel20_0 sel21_1 sel21_0 sel22_1 sel22_0 sel23_1 sel23_0 sel24_1 sel24_0 sel25_1
+ sel25_0 sel26_1 sel26_0 sel27_1 sel27_0 sel28_1 sel28_0 sel29_1 sel29_0
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3
+ pd_code2 pd_code1 pd_code0
+ rref cal_enable cal_pulldown cmp_swap cmp_clk cmp_out
+ padp padn vdd vss

* serializer and tap lines
xcore
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14
+ word15
+ ck0 ck90 ck180 ck270 reset ck1g5625
+ pre_s0 pre_b_s0 main_s0 main_b_s0 post_s0 post_b_s0
+ pre_s1 pre_b_s1 main_s1 main_b_s1 post_s1 post_b_s1
+ vdd vss transmitter_core

* 30 slices on the two segments
xdriver
+ pre_s0 pre_b_s0 main_s0 main_b_s0 post_s0 post_b_s0
+ pre_s1 pre_b_s1 main_s1 main_b_s1 post_s1 post_b_s1
+ sel0_1 sel0_0 sel1_1 sel1_0 sel2_1 sel2_0 sel3_1 sel3_0 sel4_1 sel4_0 sel5_1 sel5_0 sel6_1 sel6_0
+ sel7_1 sel7_0 sel8_1 sel8_0 sel9_1 sel9_0 sel10_1 sel10_0 sel11_1 sel11_0 sel12_1 sel12_0 sel13_1
+ sel13_0 sel14_1 sel14_0 sel15_1 sel15_0 sel16_1 sel16_0 sel17_1 sel17_0 sel18_1 sel18_0 sel19_1
+ sel19_0 sel20_1 sel20_0 sel21_1 sel21_0 sel22_1 sel22_0 sel23_1 sel23_0 sel24_1 sel24_0 sel25_1
+ sel25_0 sel26_1 sel26_0 sel27_1 sel27_0 sel28_1 sel28_0 sel29_1 sel29_0
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3
+ pd_code2 pd_code1 pd_code0
+ padp padn vdd vss driver

* replicas, references and comparator of the impedance calibration, on the slices' codes
xcalibration rref cal_enable cal_pulldown cmp_swap cmp_clk cmp_out
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 vdd vss calibration
.ends transmitter
