channel insertion and return loss
.include bench/channel.sp

* differential port 1, 1 V between the pins
Vsource_p source_p 0 dc 0 ac 0.5
Vsource_n source_n 0 dc 0 ac 0.5 180
Rsource_p source_p inp 50
Rsource_n source_n inn 50

Xchannel inp inn outp outn channel

* differential port 2
Rload_p outp 0 50
Rload_n outn 0 50

.ac lin 2500 10meg 25g

.control
run

* differential S-parameters for a 1 V differential source
let s21 = 2*(v(outp)-v(outn))
let s11 = 2*(v(inp)-v(inn))-1
let il = -db(s21)
let rl = -db(s11)

meas ac il_db_1g find il at=1g
meas ac il_db_6g25 find il at=6.25g
meas ac il_db_12g5 find il at=12.5g
meas ac il_db_25g find il at=25g
meas ac rl_db_12g5 find rl at=12.5g
meas ac rl_db_min min rl from=100meg to=12.5g

set wr_singlescale
set wr_vecnames
wrdata channel_ac.txt s21 s11
.endc
.end
