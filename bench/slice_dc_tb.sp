sst_slice leg sweep over all codes
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* code staircase, one code every 1 ns
* An off sub-leg's middle node drains through its resistor with a time constant near 70 ps at ss, so each code is held for 1 ns before it is sampled.
vcode6 c6 0 pulse(0 {vdd} 63995p 10p 10p 63990p 128000p)
vcode5 c5 0 pulse(0 {vdd} 31995p 10p 10p 31990p 64000p)
vcode4 c4 0 pulse(0 {vdd} 15995p 10p 10p 15990p 32000p)
vcode3 c3 0 pulse(0 {vdd} 7995p 10p 10p 7990p 16000p)
vcode2 c2 0 pulse(0 {vdd} 3995p 10p 10p 3990p 8000p)
vcode1 c1 0 pulse(0 {vdd} 1995p 10p 10p 1990p 4000p)
vcode0 c0 0 pulse(0 {vdd} 995p 10p 10p 990p 2000p)

* pull-up leg: main 1, padp held a quarter supply below vdd
vhigh high 0 {vdd}
vpu_pad pu_pad 0 {0.75 * vdd}
vpu_padn pu_padn 0 {0.25 * vdd}
xup high 0 high 0 high 0 0 0 c6 c5 c4 c3 c2 c1 c0 c6 c5 c4 c3 c2 c1 c0 pu_pad pu_padn vdd vss sst_slice

* pull-down leg: main 0, padp held a quarter supply above vss
vpd_pad pd_pad 0 {0.25 * vdd}
vpd_padn pd_padn 0 {0.75 * vdd}
xdown 0 high 0 high 0 high 0 0 c6 c5 c4 c3 c2 c1 c0 c6 c5 c4 c3 c2 c1 c0 pd_pad pd_padn vdd vss sst_slice

* sample each code at the end of its window
.tran 20p 128n
.meas tran r_pu_weak_ohm find par('0.25 * v(high) / i(vpu_pad)') at=0.99n
.meas tran r_pu_strong_ohm find par('0.25 * v(high) / i(vpu_pad)') at=127.99n
.meas tran r_pd_weak_ohm find par('-0.25 * v(high) / i(vpd_pad)') at=0.99n
.meas tran r_pd_strong_ohm find par('-0.25 * v(high) / i(vpd_pad)') at=127.99n

.control
run
let r_pu = 0.25 * v(high) / i(vpu_pad)
let r_pd = -0.25 * v(high) / i(vpd_pad)
wrdata slice_dc.txt r_pu r_pd
.endc
.end
