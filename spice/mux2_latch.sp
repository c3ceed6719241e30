* 2:1 retiming mux

* Both flops capture on the rising edge of ck. The d0 bit is sent in the low
* half of ck that follows the capture edge, the d1 bit in the high half after
* it, so d0 always leaves first.
.subckt mux2_latch d0 d1 ck ckb y vdd vss

* flop on d0, master open while ck is low
xmaster0 d0 ckb ck m0 vdd vss dlatch
xslave0 m0 ck ckb q0 vdd vss dlatch

* flop on d1
xmaster1 d1 ckb ck m1 vdd vss dlatch
xslave1 m1 ck ckb q1 vdd vss dlatch

* delay d1 by half a cycle, open while ck is low
xhalf1 q1 ckb ck h1 vdd vss dlatch

* select q0 while ck is low and h1 while ck is high
xmux q0 h1 ckb ck y vdd vss mux2

* wire between latches, about 1 um each
Cw_m0 m0 vss {0.15f*cap_scale}
Cw_q0 q0 vss {0.15f*cap_scale}
Cw_m1 m1 vss {0.15f*cap_scale}
Cw_q1 q1 vss {0.15f*cap_scale}
Cw_h1 h1 vss {0.15f*cap_scale}
.ends mux2_latch
