dlatch testbench
* leaf cells come from the runner
vdd vdd 0 {vdd}
vss vss 0 0
vd d 0 pulse(0 {vdd} 30p 8p 8p 72p 160p)
vck ck 0 pulse(0 {vdd} 0 8p 8p 32p 80p)
vckb ckb 0 pulse({vdd} 0 0 8p 8p 32p 80p)
x1 d ck ckb q vdd vss dlatch
x2 q ck ckb q2 vdd vss dlatch
.tran 0.5p 640p
.meas tran clk_to_q_ps trig v(ck) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1
.end
