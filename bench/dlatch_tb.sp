dlatch testbench
* leaf cells come from the runner
vdd vdd 0 {vdd}
vss vss 0 0
* data through 200 Ohm, clocks through 50 Ohm, as the lane drives them
vd d_source 0 pulse(0 {vdd} 30p 8p 8p 72p 160p)
rd d_source d 200
vck ck_source 0 pulse(0 {vdd} 0 8p 8p 32p 80p)
rck ck_source ck 50
vckb ckb_source 0 pulse({vdd} 0 0 8p 8p 32p 80p)
rckb ckb_source ckb 50
x1 d ck ckb q vdd vss dlatch
x2 q ck ckb q2 vdd vss dlatch
.tran 0.5p 640p
.meas tran clk_to_q_ps trig v(ck) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1
.end
