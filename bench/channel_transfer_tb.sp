channel transfer from pad to receiver
.include bench/channel.sp
.include bench/receiver.sp

* ideal 1 V differential source on the pads, so the near-end pad capacitance drops out
Vpad_p padp 0 dc 0 ac 0.5
Vpad_n padn 0 dc 0 ac 0.5 180

Xchannel padp padn chp chn channel
Xreceiver chp chn rxp rxn vcm receiver
Vcm vcm 0 0

* 10 MHz steps, so the points lie on an FFT grid
.ac lin 2500 10meg 25g

.control
run
let transfer = v(rxp)-v(rxn)
set wr_singlescale
set wr_vecnames
wrdata channel_transfer.txt transfer
.endc
.end
