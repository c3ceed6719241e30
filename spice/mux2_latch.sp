* 2:1 latch mux

* The input latches close on the rising edge of ck, and d0 leaves at that edge
* while d1 follows half a cycle later, so each bit leaves as its latch closes.
.subckt mux2_latch d0 d1 ck ckb y vdd vss

* d0 latch, open while ck is low and holding while the mux selects it
xlatch0 d0 ckb ck q0 vdd vss dlatch

* d1 through two latches, the second open while ck is high
xlatch1 d1 ckb ck m1 vdd vss dlatch
xhalf1 m1 ck ckb h1 vdd vss dlatch

* select q0 while ck is high and h1 while ck is low
xmux q0 h1 ck ckb y vdd vss mux2

* wire between latches, about 1 um each
Cw_q0 q0 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_h1 h1 vss {0.15f*cap_scale}
.ends mux2_latch
