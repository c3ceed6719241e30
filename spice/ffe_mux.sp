* ffe_mux: tap muxes and lane retiming

.subckt ffe_mux lane0 lane1 lane2 lane3 cb0 cb90 cb180 cb270 pre main post vdd vss

* sample every lane on cb0
* The sampler needs its data one clock-to-q delay before the cb0 fall, so the rank 2
* lanes must not change from about 50 to 65 ps after the cb0 rise.
xsample0 lane0 cb0 cb180 sampled0 vdd vss dlatch
xsample1 lane1 cb0 cb180 sampled1 vdd vss dlatch
xsample2 lane2 cb0 cb180 sampled2 vdd vss dlatch
xsample3 lane3 cb0 cb180 sampled3 vdd vss dlatch

* pre latches, lanes 1 and 2 on cb180
* Lane 0 runs one phase early, so its main and post latches settle well before
* their windows open at the slow corners. Lane 3 takes one more latch, because
* its pre window (cb180 to cb270) would otherwise cover the arrival of the sampled data.
xpre0 sampled0 cb90 cb270 pre_lane0 vdd vss dlatch
xpre1 sampled1 cb180 cb0 pre_lane1 vdd vss dlatch
xpre2 sampled2 cb180 cb0 pre_lane2 vdd vss dlatch
xretime3 sampled3 cb180 cb0 retimed3 vdd vss dlatch
xpre3 retimed3 cb0 cb180 pre_lane3 vdd vss dlatch

* main latches, one phase after pre
xmain0 pre_lane0 cb180 cb0 main_lane0 vdd vss dlatch
xmain1 pre_lane1 cb270 cb90 main_lane1 vdd vss dlatch
xmain2 pre_lane2 cb270 cb90 main_lane2 vdd vss dlatch
xmain3 pre_lane3 cb90 cb270 main_lane3 vdd vss dlatch

* post latches, one phase after main
xpost0 main_lane0 cb270 cb90 post_lane0 vdd vss dlatch
xpost1 main_lane1 cb0 cb180 post_lane1 vdd vss dlatch
xpost2 main_lane2 cb0 cb180 post_lane2 vdd vss dlatch
xpost3 main_lane3 cb180 cb0 post_lane3 vdd vss dlatch

* tap muxes, window k sends lane k+1, k and k-1
xmux_pre pre_lane1 pre_lane2 pre_lane3 pre_lane0 cb0 cb90 cb180 cb270 pre_mux vdd vss mux4
xmux_main main_lane0 main_lane1 main_lane2 main_lane3 cb0 cb90 cb180 cb270 main_mux vdd vss mux4
xmux_post post_lane3 post_lane0 post_lane1 post_lane2 cb0 cb90 cb180 cb270 post_mux vdd vss mux4

* tap buffers
* Each tap line carries up to 30 slice inputs and the row wire, about 60 fF, which
* the mux4 output alone drove with 55 to 330 ps edges and bit errors.
xbuf_pre pre_mux pre vdd vss tap_buffer
xbuf_main main_mux main vdd vss tap_buffer
xbuf_post post_mux post vdd vss tap_buffer

* wire estimates at 0.15 fF/um
* lane inputs, 4 um from the block edge to the sampler
Cw_lane0 lane0 vss {0.6f*cap_scale}
Cw_lane1 lane1 vss {0.6f*cap_scale}
Cw_lane2 lane2 vss {0.6f*cap_scale}
Cw_lane3 lane3 vss {0.6f*cap_scale}

* latch to latch, 2 um
Cw_sampled0 sampled0 vss {0.3f*cap_scale}
Cw_sampled1 sampled1 vss {0.3f*cap_scale}
Cw_sampled2 sampled2 vss {0.3f*cap_scale}
Cw_sampled3 sampled3 vss {0.3f*cap_scale}
Cw_retimed3 retimed3 vss {0.3f*cap_scale}

* latch to mux and next latch, 6 um
Cw_pre_lane0 pre_lane0 vss {0.9f*cap_scale}
Cw_pre_lane1 pre_lane1 vss {0.9f*cap_scale}
Cw_pre_lane2 pre_lane2 vss {0.9f*cap_scale}
Cw_pre_lane3 pre_lane3 vss {0.9f*cap_scale}
Cw_main_lane0 main_lane0 vss {0.9f*cap_scale}
Cw_main_lane1 main_lane1 vss {0.9f*cap_scale}
Cw_main_lane2 main_lane2 vss {0.9f*cap_scale}
Cw_main_lane3 main_lane3 vss {0.9f*cap_scale}

* latch to mux only, 4 um
Cw_post_lane0 post_lane0 vss {0.6f*cap_scale}
Cw_post_lane1 post_lane1 vss {0.6f*cap_scale}
Cw_post_lane2 post_lane2 vss {0.6f*cap_scale}
Cw_post_lane3 post_lane3 vss {0.6f*cap_scale}

* mux4 to tap buffer, 2 um
Cw_pre_mux pre_mux vss {0.3f*cap_scale}
Cw_main_mux main_mux vss {0.3f*cap_scale}
Cw_post_mux post_mux vss {0.3f*cap_scale}

* clock phases, 20 um spine past 17 latches and 3 muxes
Cw_cb0 cb0 vss {3f*cap_scale}
Cw_cb90 cb90 vss {3f*cap_scale}
Cw_cb180 cb180 vss {3f*cap_scale}
Cw_cb270 cb270 vss {3f*cap_scale}

.ends
