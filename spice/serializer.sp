* 16:4 serializer

.include spice/mux2_latch.sp

.subckt serializer word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15
+ ck0 ck90 ck180 ck270 reset lane0 lane1 lane2 lane3
+ cb0 cb90 cb180 cb270 ck1g5625 vdd vss

* phase buffers
xbuf0 ck0 cb0 vdd vss clock_buffer
xbuf90 ck90 cb90 vdd vss clock_buffer
xbuf180 ck180 cb180 vdd vss clock_buffer
xbuf270 ck270 cb270 vdd vss clock_buffer

* divider chain
* The fast divider runs on cb90, not cb0. On cb0 the lanes changed 55 to 95 ps
* after cb0, across the retiming sampler's closing edge (cb0 falling); cb90
* moves them 40 ps later, into the sampler's open range of about 70 to 150 ps.
xdiv3g125 cb90 reset ck3g125 ck3g125b vdd vss div2
xdiv1g5625 ck3g125 reset ck1g5625 ck1g5625b vdd vss div2

* rank 1, latches close on rising ck1g5625
* The logic launches a word about 100 ps after a rising edge, so the word is
* taken on the next edge with most of the 640 ps as setup. Closing on the falling
* edge would send it 8 UI sooner, but the routed logic's word outputs settle about
* 296 ps after its clock at the slow corner, too late for half a period.
xrank1_0 word0 word8 ck1g5625 ck1g5625b r1lane0 vdd vss mux2_latch
xrank1_1 word1 word9 ck1g5625 ck1g5625b r1lane1 vdd vss mux2_latch
xrank1_2 word2 word10 ck1g5625 ck1g5625b r1lane2 vdd vss mux2_latch
xrank1_3 word3 word11 ck1g5625 ck1g5625b r1lane3 vdd vss mux2_latch
xrank1_4 word4 word12 ck1g5625 ck1g5625b r1lane4 vdd vss mux2_latch
xrank1_5 word5 word13 ck1g5625 ck1g5625b r1lane5 vdd vss mux2_latch
xrank1_6 word6 word14 ck1g5625 ck1g5625b r1lane6 vdd vss mux2_latch
xrank1_7 word7 word15 ck1g5625 ck1g5625b r1lane7 vdd vss mux2_latch

* rank 2 clock buffers
* Rank 1 lanes move one divider and one mux delay after a rising ck3g125 edge,
* at either ck1g5625 edge. Buffering the rank 2 clock cancels part of that delay at
* every corner and keeps the falling closing edge near the middle of the 320 ps
* rank 1 bit.
xbufrank2 ck3g125 ck3g125r vdd vss clock_buffer
xbufrank2b ck3g125b ck3g125br vdd vss clock_buffer

* rank 2, latches close on falling ck3g125r, when the lane takes d0
xrank2_0 r1lane0 r1lane4 ck3g125br ck3g125r lane0 vdd vss mux2_latch
xrank2_1 r1lane1 r1lane5 ck3g125br ck3g125r lane1 vdd vss mux2_latch
xrank2_2 r1lane2 r1lane6 ck3g125br ck3g125r lane2 vdd vss mux2_latch
xrank2_3 r1lane3 r1lane7 ck3g125br ck3g125r lane3 vdd vss mux2_latch

* divider clock hop, 2 um
Cw_cb90 cb90 vss {0.3f*cap_scale}

* divider outputs to the second divider and the rank 2 buffers, 4 um
Cw_ck3g125 ck3g125 vss {0.6f*cap_scale}
Cw_ck3g125b ck3g125b vss {0.6f*cap_scale}

* rank 2 clocks, 10 um over four cells
Cw_ck3g125r ck3g125r vss {1.5f*cap_scale}
Cw_ck3g125br ck3g125br vss {1.5f*cap_scale}

* rank 1 clocks, 16 um over eight cells, plus 4 um to the ck1g5625 port
Cw_ck1g5625 ck1g5625 vss {3f*cap_scale}
Cw_ck1g5625b ck1g5625b vss {2.4f*cap_scale}

* rank 1 lanes, 5 um each into rank 2
Cw_r1lane0 r1lane0 vss {0.75f*cap_scale}
Cw_r1lane1 r1lane1 vss {0.75f*cap_scale}
Cw_r1lane2 r1lane2 vss {0.75f*cap_scale}
Cw_r1lane3 r1lane3 vss {0.75f*cap_scale}
Cw_r1lane4 r1lane4 vss {0.75f*cap_scale}
Cw_r1lane5 r1lane5 vss {0.75f*cap_scale}
Cw_r1lane6 r1lane6 vss {0.75f*cap_scale}
Cw_r1lane7 r1lane7 vss {0.75f*cap_scale}
.ends serializer
