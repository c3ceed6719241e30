mux4 and tap_buffer testbench
* leaf cells come from the runner
vdd vdd 0 {vdd}
vss vss 0 0

* clock phases, 10 ps edges behind 100 ohm, window k opens at 40k ps
vc0 c0s 0 pulse(0 {vdd} 155p 10p 10p 70p 160p)
vc90 c90s 0 pulse(0 {vdd} 35p 10p 10p 70p 160p)
vc180 c180s 0 pulse(0 {vdd} 75p 10p 10p 70p 160p)
vc270 c270s 0 pulse(0 {vdd} 115p 10p 10p 70p 160p)
rc0 c0s ck0 100
rc90 c90s ck90 100
rc180 c180s ck180 100
rc270 c270s ck270 100

* PRBS7 data, d_k carries bit 4c+k of cycle c and changes in the middle of its idle time
* 000000100000110000101000111100100010110011101010011111010000111000100100110110101101111011000110
vd0 d0s 0 pwl(0p 0 415p 0 425p {vdd} 575p {vdd} 585p 0 735p 0 745p {vdd} 1055p {vdd} 1065p 0 1375p 0 1385p {vdd} 1855p {vdd} 1865p 0 2015p 0 2025p {vdd} 2175p {vdd} 2185p 0 2335p 0 2345p {vdd} 2495p {vdd} 2505p 0 2815p 0 2825p {vdd} 3615p {vdd} 3625p 0)
vd1 d1s 0 pwl(0p 0 455p 0 465p {vdd} 615p {vdd} 625p 0 935p 0 945p {vdd} 1095p {vdd} 1105p 0 1415p 0 1425p {vdd} 1735p {vdd} 1745p 0 1895p 0 1905p {vdd} 2215p {vdd} 2225p 0 2375p 0 2385p {vdd} 2535p {vdd} 2545p 0 2695p 0 2705p {vdd} 3015p {vdd} 3025p 0 3175p 0 3185p {vdd})
vd2 d2s 0 pwl(0p 0 175p 0 185p {vdd} 335p {vdd} 345p 0 655p 0 665p {vdd} 815p {vdd} 825p 0 975p 0 985p {vdd} 1455p {vdd} 1465p 0 1615p 0 1625p {vdd} 2095p {vdd} 2105p 0 2415p 0 2425p {vdd} 2735p {vdd} 2745p 0 3055p 0 3065p {vdd} 3215p {vdd} 3225p 0 3375p 0 3385p {vdd} 3535p {vdd} 3545p 0 3695p 0 3705p {vdd})
vd3 d3s 0 pwl(0p 0 1015p 0 1025p {vdd} 1175p {vdd} 1185p 0 1975p 0 1985p {vdd} 2295p {vdd} 2305p 0 2935p 0 2945p {vdd} 3095p {vdd} 3105p 0 3255p 0 3265p {vdd} 3415p {vdd} 3425p 0)
rd0 d0s d0 100
rd1 d1s d1 100
rd2 d2s d2 100
rd3 d3s d3 100

* device under test: mux4 and tap buffer on a 60 fF tap line (30 slices and the row wire)
x1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss mux4
xbuf y yb vdd vss tap_buffer
cload yb 0 60f

* start from zero because the stacked gates defeat the ss_cold operating point
.tran 0.5p 3840p uic
* check the stream with bench/check_ffe_mux.py mux4_tb.txt --columns yb --outputs yb:0 --first-ui 8 --last-ui 92
.control
run
wrdata mux4_tb.txt v(yb)
.endc
.end
