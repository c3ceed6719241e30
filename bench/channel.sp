* differential board channel

* Each pin is an uncoupled 50 ohm line standing for the odd mode of the pair.
* The common mode sees the same lines, which is not the even mode of a real
* pair, so only the differential response is meaningful.

* A 1 mm section is a lossless T line, a skin-effect series branch and three
* dielectric-loss shunt branches. The board is 6.5 ps/mm (Dk 3.8, tan delta
* 0.01) and the package 7 ps/mm (tan delta 0.015, three times the board's
* conductor loss per mm). The skin corners (0.064, 0.52, 2.85, 17.3 GHz) give
* R rising as the square root of f within 2 % from 0.1 to 25 GHz. The
* dielectric corners (0.53, 3.6, 24 GHz) hold tan delta within 3 % from
* 0.5 to 25 GHz.

* The T lines are set a little below 50 ohm and below the section delay,
* because the skin inductance and the dielectric capacitors add to both.
* The section is 50 ohm and on its delay at 5 GHz.

* The channel adds about 5900 equations. Save only the nodes you need in a
* long transient, because saving every vector costs hundreds of MB.

* board stripline, 1 mm of one pin
.subckt channel_board_mm a b
Tline a 0 mid 0 z0=49.9 td=6.37p rel=10

* skin-effect branch
Rdc mid s1 0.01
Rskin1 s1 s2 0.0525
Lskin1 s1 s2 131p
Rskin2 s2 s3 0.0725
Lskin2 s2 s3 22.1p
Rskin3 s3 s4 0.167
Lskin3 s3 s4 9.3p
Rskin4 s4 b 0.509
Lskin4 s4 b 4.69p

* dielectric-loss branches
Rdiel1 b d1 147k
Cdiel1 d1 0 2.04f
Rdiel2 b d2 31k
Cdiel2 d2 0 1.44f
Rdiel3 b d3 3.26k
Cdiel3 d3 0 2.04f
.ends channel_board_mm

* package trace, 1 mm of one pin
.subckt channel_package_mm a b
Tline a 0 mid 0 z0=49.2 td=6.69p rel=10

* skin-effect branch
Rdc mid s1 0.04
Rskin1 s1 s2 0.158
Lskin1 s1 s2 393p
Rskin2 s2 s3 0.218
Lskin2 s2 s3 66.2p
Rskin3 s3 s4 0.5
Lskin3 s3 s4 27.9p
Rskin4 s4 b 1.53
Lskin4 s4 b 14.1p

* dielectric-loss branches
Rdiel1 b d1 90.9k
Cdiel1 d1 0 3.3f
Rdiel2 b d2 19.2k
Cdiel2 d2 0 2.33f
Rdiel3 b d3 2.02k
Cdiel3 d3 0 3.3f
.ends channel_package_mm

* board, 150 mm of one pin
.subckt channel_board_5mm a b
X1 a n1 channel_board_mm
X2 n1 n2 channel_board_mm
X3 n2 n3 channel_board_mm
X4 n3 n4 channel_board_mm
X5 n4 b channel_board_mm
.ends channel_board_5mm

.subckt channel_board_25mm a b
X1 a n1 channel_board_5mm
X2 n1 n2 channel_board_5mm
X3 n2 n3 channel_board_5mm
X4 n3 n4 channel_board_5mm
X5 n4 b channel_board_5mm
.ends channel_board_25mm

.subckt channel_board_150mm a b
X1 a n1 channel_board_25mm
X2 n1 n2 channel_board_25mm
X3 n2 n3 channel_board_25mm
X4 n3 n4 channel_board_25mm
X5 n4 n5 channel_board_25mm
X6 n5 b channel_board_25mm
.ends channel_board_150mm

* package, 12 mm of one pin
.subckt channel_package_4mm a b
X1 a n1 channel_package_mm
X2 n1 n2 channel_package_mm
X3 n2 n3 channel_package_mm
X4 n3 b channel_package_mm
.ends channel_package_4mm

.subckt channel_package_12mm a b
X1 a n1 channel_package_4mm
X2 n1 n2 channel_package_4mm
X3 n2 b channel_package_4mm
.ends channel_package_12mm

* The pad capacitors belong to the channel and never scale with cap_scale.
.subckt channel inp inn outp outn

* near-end pads
Cpad_inp inp 0 150f
Cpad_inn inn 0 150f

* package, board, package
Xpackage_near_p inp board_near_p channel_package_12mm
Xboard_p board_near_p board_far_p channel_board_150mm
Xpackage_far_p board_far_p outp channel_package_12mm
Xpackage_near_n inn board_near_n channel_package_12mm
Xboard_n board_near_n board_far_n channel_board_150mm
Xpackage_far_n board_far_n outn channel_package_12mm

* far-end pads
Cpad_outp outp 0 150f
Cpad_outn outn 0 150f
.ends channel
