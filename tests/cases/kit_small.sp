* two-cell kit netlist in the form of asap7sc7p5t_28_R.sp
.subckt PM_TINYx1%A vss 5 6 1
c1 1 vss 0.0020f $X=0.081 $Y=0.135
r1 5 1 2.5 $w=1.3e-08 $l=1e-08 $layer=M1 $thickness=3.6e-08 $X=0.081
+ $Y=0.153 $X2=0.081 $Y2=0.163
r2 6 1 2.5 $w=1.3e-08 $layer=M1
.ends

.subckt TINYx1 VSS VDD A Y
*
* VSS VSS
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08
+ nfin=2 $X=0.071
+ $Y=0.189
x_PM_TINYx1%A vss A N_M0_g N_M1_g
+ PM_TINYx1%A
cc_1 Y A 0.0050f $X=0.1 $Y=0.1
.ends

.subckt UNUSEDx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
