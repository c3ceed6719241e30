* impedance calibration: replicas, references and comparator

.subckt calibration rref cal_enable cal_pulldown cmp_swap cmp_clk cmp_out
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 vdd vss

* replica A, pull-up into the off-chip resistor on rref
* At balance rref sits at 3/4 VDD, so the leg carries VDD/4 as a driver leg into 100 Ohm does.
xreplica_a pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ vss vss vss vss vss vss vss cal_enable vss rref vdd vss replica_leg

* replica B, pull-up, two 1.5 kOhm resistors and pull-down in series
* The pull-down balances the pull-up when the midpoint sits at VDD/2, with each leg near VDD/4.
xreplica_b_up pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ vss vss vss vss vss vss vss cal_enable vss b_top vdd vss replica_leg
Rb_upper b_top node_b {1500*res_scale}
Rb_lower node_b b_bottom {1500*res_scale}
xreplica_b_down vss vss vss vss vss vss vss
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 vss cal_enable b_bottom vdd vss replica_leg

* reference divider, four 12 kOhm units from VDD to the enable switch
* One string gives both references and draws no current while the switch is off. The bottom unit
* is cut by the switch's 110 Ohm at tt, so the references sit on their fractions of VDD.
Rdivider_high vdd ref_high {12k*res_scale}
Rdivider_mid ref_high ref_mid {12k*res_scale}
Rdivider_low ref_mid ref_low {12k*res_scale}
Rdivider_foot ref_low foot {11.89k*res_scale}

* selection of replica and reference by cal_pulldown, and the divider enable
* A dedicated cell keeps the two selection paths identical and holds the divider's switch, which
* the level can't carry as a bare device.
xselect rref ref_high node_b ref_mid cal_pulldown cal_enable a b foot vdd vss calibration_select

* kickback filters, equal on both replica nodes and both references
* The StrongARM kicks both inputs by more than 100 mV as it decides. Without these the kick settled
* through 1.1 to 1.5 kOhm on the replica side and 9 to 12 kOhm on the reference side, which moved
* the pull-down's decision by 0.4 mV at tt. With them both legs decide within 0.1 mV of balance.
* The references then settle from VDD with a time constant of 3.4 ns at tt and 4.9 ns at ss. At the
* first comparison, of the weakest code, a reference still above its value only widens the margin.
Cfilter_rref rref vss {200f*cap_scale}
Cfilter_node_b node_b vss {200f*cap_scale}
Cfilter_ref_high ref_high vss {200f*cap_scale}
Cfilter_ref_mid ref_mid vss {200f*cap_scale}

* comparator
xswap a b cmp_swap inp inn vdd vss input_swap
xcomparator inp inn cmp_clk cmp_out vdd vss strongarm

* pull-up code lines to replicas A and B, 20 um each, pull-down code lines to replica B, 10 um
Cw_pu_code6 pu_code6 vss {3f*cap_scale}
Cw_pu_code5 pu_code5 vss {3f*cap_scale}
Cw_pu_code4 pu_code4 vss {3f*cap_scale}
Cw_pu_code3 pu_code3 vss {3f*cap_scale}
Cw_pu_code2 pu_code2 vss {3f*cap_scale}
Cw_pu_code1 pu_code1 vss {3f*cap_scale}
Cw_pu_code0 pu_code0 vss {3f*cap_scale}
Cw_pd_code6 pd_code6 vss {1.5f*cap_scale}
Cw_pd_code5 pd_code5 vss {1.5f*cap_scale}
Cw_pd_code4 pd_code4 vss {1.5f*cap_scale}
Cw_pd_code3 pd_code3 vss {1.5f*cap_scale}
Cw_pd_code2 pd_code2 vss {1.5f*cap_scale}
Cw_pd_code1 pd_code1 vss {1.5f*cap_scale}
Cw_pd_code0 pd_code0 vss {1.5f*cap_scale}

* controls from the logic's edge, 30 um for the enable to all three replicas and the switch
Cw_cal_enable cal_enable vss {4.5f*cap_scale}
Cw_cal_pulldown cal_pulldown vss {1.5f*cap_scale}
Cw_cmp_swap cmp_swap vss {1.5f*cap_scale}
Cw_cmp_clk cmp_clk vss {1.5f*cap_scale}
Cw_cmp_out cmp_out vss {1.5f*cap_scale}

* replica nodes, rref 20 um to the pad
Cw_rref rref vss {3f*cap_scale}
Cw_b_top b_top vss {0.75f*cap_scale}
Cw_node_b node_b vss {1.5f*cap_scale}
Cw_b_bottom b_bottom vss {0.75f*cap_scale}

* divider taps, 10 um each
Cw_ref_high ref_high vss {1.5f*cap_scale}
Cw_ref_mid ref_mid vss {1.5f*cap_scale}
Cw_ref_low ref_low vss {0.75f*cap_scale}
Cw_foot foot vss {0.75f*cap_scale}

* comparator inputs, equal on both sides
Cw_a a vss {1.5f*cap_scale}
Cw_b b vss {1.5f*cap_scale}
Cw_inp inp vss {0.75f*cap_scale}
Cw_inn inn vss {0.75f*cap_scale}
.ends calibration
