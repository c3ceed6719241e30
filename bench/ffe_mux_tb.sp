ffe_mux testbench
* leaf cells come from the runner
.include spice/ffe_mux.sp

* lane change time after the cb0 rise, swept by ffe_mux_sweep.py
.param rshift=40p

vdd vdd 0 {vdd}
vss vss 0 0

* separate supply for the block so its power can be read alone
vddm vddm 0 {vdd}

* buffered phases, 10 ps edges behind 100 ohm, cb0 rises at 160 ps and every 160 ps after
vcb0 cb0s 0 pulse(0 {vdd} 155p 10p 10p 70p 160p)
vcb90 cb90s 0 pulse(0 {vdd} 35p 10p 10p 70p 160p)
vcb180 cb180s 0 pulse(0 {vdd} 75p 10p 10p 70p 160p)
vcb270 cb270s 0 pulse(0 {vdd} 115p 10p 10p 70p 160p)
rcb0 cb0s cb0 100
rcb90 cb90s cb90 100
rcb180 cb180s cb180 100
rcb270 cb270s cb270 100

* rank 2 lanes, PRBS7 bit 4m+i on lane i from rshift+160m ps, 10 ps edges behind 100 ohm
* bit stream 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011
vlane0 lane0s 0 pwl(0p 0 475p 0 485p {vdd} 635p {vdd} 645p 0 795p 0 805p {vdd} 1115p {vdd} 1125p 0 1435p 0 1445p {vdd} 1915p {vdd} 1925p 0 2075p 0 2085p {vdd} 2235p {vdd} 2245p 0 2395p 0 2405p {vdd} 2555p {vdd} 2565p 0 2875p 0 2885p {vdd} 3675p {vdd} 3685p 0 3835p 0 3845p {vdd} 3995p {vdd} 4005p 0) td={rshift}
vlane1 lane1s 0 pwl(0p 0 475p 0 485p {vdd} 635p {vdd} 645p 0 955p 0 965p {vdd} 1115p {vdd} 1125p 0 1435p 0 1445p {vdd} 1755p {vdd} 1765p 0 1915p 0 1925p {vdd} 2235p {vdd} 2245p 0 2395p 0 2405p {vdd} 2555p {vdd} 2565p 0 2715p 0 2725p {vdd} 3035p {vdd} 3045p 0 3195p 0 3205p {vdd} 3835p {vdd} 3845p 0 3995p 0 4005p {vdd} 4315p {vdd} 4325p 0) td={rshift}
vlane2 lane2s 0 pwl(0p 0 155p 0 165p {vdd} 315p {vdd} 325p 0 635p 0 645p {vdd} 795p {vdd} 805p 0 955p 0 965p {vdd} 1435p {vdd} 1445p 0 1595p 0 1605p {vdd} 2075p {vdd} 2085p 0 2395p 0 2405p {vdd} 2715p {vdd} 2725p 0 3035p 0 3045p {vdd} 3195p {vdd} 3205p 0 3355p 0 3365p {vdd} 3515p {vdd} 3525p 0 3675p 0 3685p {vdd} 3835p {vdd} 3845p 0 3995p 0 4005p {vdd}) td={rshift}
vlane3 lane3s 0 pwl(0p 0 955p 0 965p {vdd} 1115p {vdd} 1125p 0 1915p 0 1925p {vdd} 2235p {vdd} 2245p 0 2875p 0 2885p {vdd} 3035p {vdd} 3045p 0 3195p 0 3205p {vdd} 3355p {vdd} 3365p 0 3835p 0 3845p {vdd}) td={rshift}
rlane0 lane0s lane0 100
rlane1 lane1s lane1 100
rlane2 lane2s lane2 100
rlane3 lane3s lane3 100

* block under test
xdut lane0 lane1 lane2 lane3 cb0 cb90 cb180 cb270 pre main post vddm vss ffe_mux

* tap lines, 30 slice tap inputs and their wire as 12 fF each
cpre pre 0 12f
cmain main 0 12f
cpost post 0 12f

* start from zero because the stacked gates defeat the ss_cold operating point
.tran 1p 3600p uic
.meas tran ffe_power_uw avg par('-{vdd}*i(vddm)*1e6') from=800p to=3520p
.control
run
wrdata ffe_mux_tb.txt v(pre) v(main) v(post) v(lane0) i(vlane0) v(cb0) i(vcb0) v(cb90) i(vcb90) v(cb180) i(vcb180) v(cb270) i(vcb270)
.endc
.end
