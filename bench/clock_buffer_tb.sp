clock_buffer testbench
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phase source, 9 ps edges behind 100 Ohm
vsrc src 0 pulse(0 {vdd} 20p 9p 9p 71p 160p)
rsrc src in 100

* buffer with the cb0 load: 15 fF of phase pins and wire plus the divider
x1 in out vdd vss clock_buffer
cload out 0 15f
xdiv out 0 q qb vdd vss div2
cq q 0 20f
cqb qb 0 20f

.tran 0.5p 1300p
.meas tran delay_rise_ps trig v(in) val={vdd/2} rise=4 targ v(out) val={vdd/2} rise=4
.meas tran delay_fall_ps trig v(in) val={vdd/2} fall=4 targ v(out) val={vdd/2} fall=4
.meas tran edge_rise_ps trig v(out) val={0.2*vdd} rise=4 targ v(out) val={0.8*vdd} rise=4
.meas tran edge_fall_ps trig v(out) val={0.8*vdd} fall=4 targ v(out) val={0.2*vdd} fall=4
.meas tran supply_current avg i(vdd) from=340p to=1300p
.meas tran buffer_power_uw param='-supply_current*vdd*1e6'
.end
