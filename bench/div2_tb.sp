div2 testbench
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phase loads on their own supply
* The mux4 and latch loads draw from vddload, so that divider_power_uw keeps to the dividers and the
* buffer that charges the phase. Their supply ramps from zero, because with them the operating point
* does not converge at ss_cold.
vddload vddload 0 pwl(0 0 40p {vdd})

* buffered cb90, the dividers' phase
vsrc src 0 pulse(0 {vdd} 20p 9p 9p 71p 160p)
rsrc src ck90 100
xbuf ck90 cb90 vdd vss clock_buffer

* other mux4 clock phases, straight from their sources
vph0 ph0src 0 pulse(0 {vdd} 140p 9p 9p 71p 160p)
vph180 ph180src 0 pulse(0 {vdd} 60p 9p 9p 71p 160p)
vph270 ph270src 0 pulse(0 {vdd} 100p 9p 9p 71p 160p)
rph0 ph0src ph0 100
rph180 ph180src ph180 100
rph270 ph270src ph270 100

* cb90 load of ffe_mux: six mux4, six retiming latch clocks and the wire
* The mux4 data are held, three muxes low and three high, as each tap's true and complement muxes are.
* The wire is the 30 um spine in ffe_mux and the 30 um run in the transmitter, 4.5 fF each, and the
* 0.3 fF hop to the divider.
xmux_true0 vss vss vss vss ph0 cb90 ph180 ph270 mux_true0 vddload vss mux4
xmux_true1 vss vss vss vss ph0 cb90 ph180 ph270 mux_true1 vddload vss mux4
xmux_true2 vss vss vss vss ph0 cb90 ph180 ph270 mux_true2 vddload vss mux4
xmux_comp0 vddload vddload vddload vddload ph0 cb90 ph180 ph270 mux_comp0 vddload vss mux4
xmux_comp1 vddload vddload vddload vddload ph0 cb90 ph180 ph270 mux_comp1 vddload vss mux4
xmux_comp2 vddload vddload vddload vddload ph0 cb90 ph180 ph270 mux_comp2 vddload vss mux4
xlatch0 vss cb90 latch_q0 latch_qb0 vddload vss retime_latch
xlatch1 vss cb90 latch_q1 latch_qb1 vddload vss retime_latch
xlatch2 vss cb90 latch_q2 latch_qb2 vddload vss retime_latch
xlatch3 vss cb90 latch_q3 latch_qb3 vddload vss retime_latch
xlatch4 vss cb90 latch_q4 latch_qb4 vddload vss retime_latch
xlatch5 vss cb90 latch_q5 latch_qb5 vddload vss retime_latch
cwire_cb90 cb90 0 {9.3f*cap_scale}

* reset released at 250 ps
vrst rstsrc 0 pwl(0 {vdd} 250p {vdd} 259p 0)
rrst rstsrc reset 100

* divider chain with rank clock loads: four rank 2 cells on ck3g125 (12 fF with wire),
* eight rank 1 cells and the logic clock root on ck1g5625 (22 fF)
xdiv1 cb90 reset ck3g125 ck3g125b vdd vss div2
xdiv2 ck3g125 reset ck1g5625 ck1g5625b vdd vss div2
cq1 ck3g125 0 12f
cqb1 ck3g125b 0 12f
cq2 ck1g5625 0 22f
cqb2 ck1g5625b 0 22f

.tran 1p 2000p
.meas tran cb90_rise_time trig v(cb90) val={0.2*vdd} rise=1 td=640p targ v(cb90) val={0.8*vdd} rise=1 td=640p
.meas tran cb90_edge_rise_ps param='cb90_rise_time*1e12'
.meas tran cb90_fall_time trig v(cb90) val={0.8*vdd} fall=1 td=640p targ v(cb90) val={0.2*vdd} fall=1 td=640p
.meas tran cb90_edge_fall_ps param='cb90_fall_time*1e12'
.meas tran t_cb90 when v(cb90)={vdd/2} rise=1 td=600p
.meas tran t_fast_q_rise when v(ck3g125)={vdd/2} rise=1 td=600p
.meas tran fast_q_rise_ps param='(t_fast_q_rise-t_cb90-160p*floor((t_fast_q_rise-t_cb90)/160p))*1e12'
.meas tran t_fast_q_fall when v(ck3g125)={vdd/2} fall=1 td=600p
.meas tran fast_q_fall_ps param='(t_fast_q_fall-t_cb90-160p*floor((t_fast_q_fall-t_cb90)/160p))*1e12'
.meas tran t_fast_qb_rise when v(ck3g125b)={vdd/2} rise=1 td=600p
.meas tran fast_qb_rise_ps param='(t_fast_qb_rise-t_cb90-160p*floor((t_fast_qb_rise-t_cb90)/160p))*1e12'
.meas tran t_fast_qb_fall when v(ck3g125b)={vdd/2} fall=1 td=600p
.meas tran fast_qb_fall_ps param='(t_fast_qb_fall-t_cb90-160p*floor((t_fast_qb_fall-t_cb90)/160p))*1e12'
.meas tran t_slow_q_rise when v(ck1g5625)={vdd/2} rise=1 td=600p
.meas tran slow_q_rise_ps param='(t_slow_q_rise-t_cb90-160p*floor((t_slow_q_rise-t_cb90)/160p))*1e12'
.meas tran t_slow_q_fall when v(ck1g5625)={vdd/2} fall=1 td=600p
.meas tran slow_q_fall_ps param='(t_slow_q_fall-t_cb90-160p*floor((t_slow_q_fall-t_cb90)/160p))*1e12'
.meas tran t_slow_qb_rise when v(ck1g5625b)={vdd/2} rise=1 td=600p
.meas tran slow_qb_rise_ps param='(t_slow_qb_rise-t_cb90-160p*floor((t_slow_qb_rise-t_cb90)/160p))*1e12'
.meas tran t_slow_qb_fall when v(ck1g5625b)={vdd/2} fall=1 td=600p
.meas tran slow_qb_fall_ps param='(t_slow_qb_fall-t_cb90-160p*floor((t_slow_qb_fall-t_cb90)/160p))*1e12'
.meas tran slow_edge_ps trig v(ck1g5625) val={0.2*vdd} rise=1 td=600p targ v(ck1g5625) val={0.8*vdd} rise=1 td=600p
.meas tran reset_q find v(ck1g5625) at=200p
.meas tran reset_qb find v(ck1g5625b) at=200p
.meas tran supply_current avg i(vdd) from=660p to=1940p
.meas tran divider_power_uw param='-supply_current*vdd*1e6'
.end
