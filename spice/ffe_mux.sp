* ffe_mux: lane retiming, true and complement tap muxes, segment tap buffers

.subckt ffe_mux lane0 lane1 lane2 lane3 cb0 cb90 cb180 cb270
+ pre_s0 pre_b_s0 main_s0 main_b_s0 post_s0 post_b_s0
+ pre_s1 pre_b_s1 main_s1 main_b_s1 post_s1 post_b_s1 vdd vss

* capture every lane on cb270
* The rank 2 lanes change 95 to 135 ps after the cb0 rise, which left the cb0
* sampler 14 ps of hold at ff_cold. The cb270 latch closes 200 ps after the cb0
* rise, 65 ps after the latest lane change and 55 ps before the earliest next one.
xcapture0 lane0 cb270 captured0 captured0_b vdd vss retime_latch
xcapture1 lane1 cb270 captured1 captured1_b vdd vss retime_latch
xcapture2 lane2 cb270 captured2 captured2_b vdd vss retime_latch
xcapture3 lane3 cb270 captured3 captured3_b vdd vss retime_latch

* sample every lane on cb0
xsample0 captured0 cb0 sampled0 sampled0_b vdd vss retime_latch
xsample1 captured1 cb0 sampled1 sampled1_b vdd vss retime_latch
xsample2 captured2 cb0 sampled2 sampled2_b vdd vss retime_latch
xsample3 captured3 cb0 sampled3 sampled3_b vdd vss retime_latch

* step lanes 1 to 3 on to their pre latches, one phase a latch
* A latch that takes a latch half a cycle ahead of it closes as that one opens,
* with only that latch's clock-to-q delay as hold, so every step is one phase.
xretime1_cb90 sampled1 cb90 lane1_cb90 lane1_cb90_b vdd vss retime_latch
xretime2_cb90 sampled2 cb90 lane2_cb90 lane2_cb90_b vdd vss retime_latch
xretime2_cb180 lane2_cb90 cb180 lane2_cb180 lane2_cb180_b vdd vss retime_latch
xretime3_cb90 sampled3 cb90 lane3_cb90 lane3_cb90_b vdd vss retime_latch
xretime3_cb180 lane3_cb90 cb180 lane3_cb180 lane3_cb180_b vdd vss retime_latch
xretime3_cb270 lane3_cb180 cb270 lane3_cb270 lane3_cb270_b vdd vss retime_latch

* pre latches, lane k two or three phases before its pre window
* Lane 2 takes cb270, not cb180, because on cb180 its pre, main and post latches
* changed as their windows closed (18.1 ps of hold at ff_cold).
xpre0 sampled0 cb90 pre_lane0 pre_lane0_b vdd vss retime_latch
xpre1 lane1_cb90 cb180 pre_lane1 pre_lane1_b vdd vss retime_latch
xpre2 lane2_cb180 cb270 pre_lane2 pre_lane2_b vdd vss retime_latch
xpre3 lane3_cb270 cb0 pre_lane3 pre_lane3_b vdd vss retime_latch

* main latches, one phase after pre
xmain0 pre_lane0 cb180 main_lane0 main_lane0_b vdd vss retime_latch
xmain1 pre_lane1 cb270 main_lane1 main_lane1_b vdd vss retime_latch
xmain2 pre_lane2 cb0 main_lane2 main_lane2_b vdd vss retime_latch
xmain3 pre_lane3 cb90 main_lane3 main_lane3_b vdd vss retime_latch

* post latches, one phase after main
xpost0 main_lane0 cb270 post_lane0 post_lane0_b vdd vss retime_latch
xpost1 main_lane1 cb0 post_lane1 post_lane1_b vdd vss retime_latch
xpost2 main_lane2 cb90 post_lane2 post_lane2_b vdd vss retime_latch
xpost3 main_lane3 cb180 post_lane3 post_lane3_b vdd vss retime_latch

* dummy latch clock pins, eight on every phase with the divider on cb90
* The phases carry 7, 6, 5 and 8 latches. Uneven, they put the cb0 edge 1.3 ps late
* against the others at tt, which made the four mux4 windows 3.8 ps apart.
xdummy_cb0_0 vss cb0 dummy_cb0_q0 dummy_cb0_qb0 vdd vss retime_latch
xdummy_cb90_0 vss cb90 dummy_cb90_q0 dummy_cb90_qb0 vdd vss retime_latch
xdummy_cb180_0 vss cb180 dummy_cb180_q0 dummy_cb180_qb0 vdd vss retime_latch
xdummy_cb180_1 vss cb180 dummy_cb180_q1 dummy_cb180_qb1 vdd vss retime_latch
xdummy_cb180_2 vss cb180 dummy_cb180_q2 dummy_cb180_qb2 vdd vss retime_latch

* tap muxes, window k sends lane k+1, k and k-1; the complement mux takes the latches' qb
xmux_pre pre_lane1 pre_lane2 pre_lane3 pre_lane0 cb0 cb90 cb180 cb270 pre_mux vdd vss mux4
xmux_pre_b pre_lane1_b pre_lane2_b pre_lane3_b pre_lane0_b cb0 cb90 cb180 cb270 pre_b_mux vdd vss mux4
xmux_main main_lane0 main_lane1 main_lane2 main_lane3 cb0 cb90 cb180 cb270 main_mux vdd vss mux4
xmux_main_b main_lane0_b main_lane1_b main_lane2_b main_lane3_b cb0 cb90 cb180 cb270 main_b_mux vdd vss mux4
xmux_post post_lane3 post_lane0 post_lane1 post_lane2 cb0 cb90 cb180 cb270 post_mux vdd vss mux4
xmux_post_b post_lane3_b post_lane0_b post_lane1_b post_lane2_b cb0 cb90 cb180 cb270 post_b_mux vdd vss mux4

* tap buffers, one for each line and segment
xbuf_pre_s0 pre_mux pre_s0 vdd vss tap_buffer
xbuf_pre_s1 pre_mux pre_s1 vdd vss tap_buffer
xbuf_pre_b_s0 pre_b_mux pre_b_s0 vdd vss tap_buffer
xbuf_pre_b_s1 pre_b_mux pre_b_s1 vdd vss tap_buffer
xbuf_main_s0 main_mux main_s0 vdd vss tap_buffer
xbuf_main_s1 main_mux main_s1 vdd vss tap_buffer
xbuf_main_b_s0 main_b_mux main_b_s0 vdd vss tap_buffer
xbuf_main_b_s1 main_b_mux main_b_s1 vdd vss tap_buffer
xbuf_post_s0 post_mux post_s0 vdd vss tap_buffer
xbuf_post_s1 post_mux post_s1 vdd vss tap_buffer
xbuf_post_b_s0 post_b_mux post_b_s0 vdd vss tap_buffer
xbuf_post_b_s1 post_b_mux post_b_s1 vdd vss tap_buffer

* wire estimates at 0.15 fF/um
* lane inputs, 4 um from the block edge to the capture latch
Cw_lane0 lane0 vss {0.6f*cap_scale}
Cw_lane1 lane1 vss {0.6f*cap_scale}
Cw_lane2 lane2 vss {0.6f*cap_scale}
Cw_lane3 lane3 vss {0.6f*cap_scale}

* latch to latch up to the pre latches, 2 um
Cw_captured0 captured0 vss {0.3f*cap_scale}
Cw_captured1 captured1 vss {0.3f*cap_scale}
Cw_captured2 captured2 vss {0.3f*cap_scale}
Cw_captured3 captured3 vss {0.3f*cap_scale}
Cw_sampled0 sampled0 vss {0.3f*cap_scale}
Cw_sampled1 sampled1 vss {0.3f*cap_scale}
Cw_sampled2 sampled2 vss {0.3f*cap_scale}
Cw_sampled3 sampled3 vss {0.3f*cap_scale}
Cw_lane1_cb90 lane1_cb90 vss {0.3f*cap_scale}
Cw_lane2_cb90 lane2_cb90 vss {0.3f*cap_scale}
Cw_lane2_cb180 lane2_cb180 vss {0.3f*cap_scale}
Cw_lane3_cb90 lane3_cb90 vss {0.3f*cap_scale}
Cw_lane3_cb180 lane3_cb180 vss {0.3f*cap_scale}
Cw_lane3_cb270 lane3_cb270 vss {0.3f*cap_scale}

* pre and main q to the true mux and the next latch, 6 um; qb to the complement mux beside it, 4 um
Cw_pre_lane0 pre_lane0 vss {0.9f*cap_scale}
Cw_pre_lane0_b pre_lane0_b vss {0.6f*cap_scale}
Cw_pre_lane1 pre_lane1 vss {0.9f*cap_scale}
Cw_pre_lane1_b pre_lane1_b vss {0.6f*cap_scale}
Cw_pre_lane2 pre_lane2 vss {0.9f*cap_scale}
Cw_pre_lane2_b pre_lane2_b vss {0.6f*cap_scale}
Cw_pre_lane3 pre_lane3 vss {0.9f*cap_scale}
Cw_pre_lane3_b pre_lane3_b vss {0.6f*cap_scale}
Cw_main_lane0 main_lane0 vss {0.9f*cap_scale}
Cw_main_lane0_b main_lane0_b vss {0.6f*cap_scale}
Cw_main_lane1 main_lane1 vss {0.9f*cap_scale}
Cw_main_lane1_b main_lane1_b vss {0.6f*cap_scale}
Cw_main_lane2 main_lane2 vss {0.9f*cap_scale}
Cw_main_lane2_b main_lane2_b vss {0.6f*cap_scale}
Cw_main_lane3 main_lane3 vss {0.9f*cap_scale}
Cw_main_lane3_b main_lane3_b vss {0.6f*cap_scale}

* post q and qb to their muxes, 4 um
Cw_post_lane0 post_lane0 vss {0.6f*cap_scale}
Cw_post_lane0_b post_lane0_b vss {0.6f*cap_scale}
Cw_post_lane1 post_lane1 vss {0.6f*cap_scale}
Cw_post_lane1_b post_lane1_b vss {0.6f*cap_scale}
Cw_post_lane2 post_lane2 vss {0.6f*cap_scale}
Cw_post_lane2_b post_lane2_b vss {0.6f*cap_scale}
Cw_post_lane3 post_lane3 vss {0.6f*cap_scale}
Cw_post_lane3_b post_lane3_b vss {0.6f*cap_scale}

* mux4 to its two tap buffers, 4 um
* The block sits between the two slice segments, so both buffers are beside their mux4
* and each drives its own segment from one end.
Cw_pre_mux pre_mux vss {0.6f*cap_scale}
Cw_pre_b_mux pre_b_mux vss {0.6f*cap_scale}
Cw_main_mux main_mux vss {0.6f*cap_scale}
Cw_main_b_mux main_b_mux vss {0.6f*cap_scale}
Cw_post_mux post_mux vss {0.6f*cap_scale}
Cw_post_b_mux post_b_mux vss {0.6f*cap_scale}

* clock phases, 30 um spine past 26 latches and 6 muxes
Cw_cb0 cb0 vss {4.5f*cap_scale}
Cw_cb90 cb90 vss {4.5f*cap_scale}
Cw_cb180 cb180 vss {4.5f*cap_scale}
Cw_cb270 cb270 vss {4.5f*cap_scale}

.ends ffe_mux
