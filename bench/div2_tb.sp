div2 testbench
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* buffered phase from a clock_buffer with its 15 fF load
vsrc src 0 pulse(0 {vdd} 20p 9p 9p 71p 160p)
rsrc src ck0 100
xbuf ck0 cb0 vdd vss clock_buffer
ccb0 cb0 0 15f

* reset released at 250 ps
vrst rstsrc 0 pwl(0 {vdd} 250p {vdd} 259p 0)
rrst rstsrc reset 100

* divider chain with rank clock loads: four rank 2 cells on ck3g125 (12 fF with wire),
* eight rank 1 cells and the logic clock root on ck1g5625 (22 fF)
xdiv1 cb0 reset ck3g125 ck3g125b vdd vss div2
xdiv2 ck3g125 reset ck1g5625 ck1g5625b vdd vss div2
cq1 ck3g125 0 12f
cqb1 ck3g125b 0 12f
cq2 ck1g5625 0 22f
cqb2 ck1g5625b 0 22f

.tran 1p 2000p
.meas tran t_cb0 when v(cb0)={vdd/2} rise=1 td=600p
.meas tran t_fast_q_rise when v(ck3g125)={vdd/2} rise=1 td=600p
.meas tran fast_q_rise_ps param='(t_fast_q_rise-t_cb0-160p*floor((t_fast_q_rise-t_cb0)/160p))*1e12'
.meas tran t_fast_q_fall when v(ck3g125)={vdd/2} fall=1 td=600p
.meas tran fast_q_fall_ps param='(t_fast_q_fall-t_cb0-160p*floor((t_fast_q_fall-t_cb0)/160p))*1e12'
.meas tran t_fast_qb_rise when v(ck3g125b)={vdd/2} rise=1 td=600p
.meas tran fast_qb_rise_ps param='(t_fast_qb_rise-t_cb0-160p*floor((t_fast_qb_rise-t_cb0)/160p))*1e12'
.meas tran t_fast_qb_fall when v(ck3g125b)={vdd/2} fall=1 td=600p
.meas tran fast_qb_fall_ps param='(t_fast_qb_fall-t_cb0-160p*floor((t_fast_qb_fall-t_cb0)/160p))*1e12'
.meas tran t_slow_q_rise when v(ck1g5625)={vdd/2} rise=1 td=600p
.meas tran slow_q_rise_ps param='(t_slow_q_rise-t_cb0-160p*floor((t_slow_q_rise-t_cb0)/160p))*1e12'
.meas tran t_slow_q_fall when v(ck1g5625)={vdd/2} fall=1 td=600p
.meas tran slow_q_fall_ps param='(t_slow_q_fall-t_cb0-160p*floor((t_slow_q_fall-t_cb0)/160p))*1e12'
.meas tran t_slow_qb_rise when v(ck1g5625b)={vdd/2} rise=1 td=600p
.meas tran slow_qb_rise_ps param='(t_slow_qb_rise-t_cb0-160p*floor((t_slow_qb_rise-t_cb0)/160p))*1e12'
.meas tran t_slow_qb_fall when v(ck1g5625b)={vdd/2} fall=1 td=600p
.meas tran slow_qb_fall_ps param='(t_slow_qb_fall-t_cb0-160p*floor((t_slow_qb_fall-t_cb0)/160p))*1e12'
.meas tran slow_edge_ps trig v(ck1g5625) val={0.2*vdd} rise=1 td=600p targ v(ck1g5625) val={0.8*vdd} rise=1 td=600p
.meas tran reset_q find v(ck1g5625) at=200p
.meas tran reset_qb find v(ck1g5625b) at=200p
.meas tran supply_current avg i(vdd) from=660p to=1940p
.meas tran divider_power_uw param='-supply_current*vdd*1e6'
.end
