* =============================================================================
* dq_drv.spice : six-segment LVSTL driver, 40 ohm
* =============================================================================

.subckt dq_drv din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ pad vdd vss

* segment 1
Xpre1 din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ s1_pug[7] s1_pug[6] s1_pug[5] s1_pug[4] s1_pug[3] s1_pug[2] s1_pug[1] s1_pug[0]
+ s1_pdg[6] s1_pdg[5] s1_pdg[4] s1_pdg[3] s1_pdg[2] s1_pdg[1] s1_pdg[0]
+ vdd vss predrv
Xleg1
+ s1_pug[7] s1_pug[6] s1_pug[5] s1_pug[4] s1_pug[3] s1_pug[2] s1_pug[1] s1_pug[0]
+ s1_pdg[6] s1_pdg[5] s1_pdg[4] s1_pdg[3] s1_pdg[2] s1_pdg[1] s1_pdg[0]
+ pad vdd vss drv_leg
Cw_s1_pug7 s1_pug[7] vss {cwire}
Cw_s1_pug6 s1_pug[6] vss {cwire}
Cw_s1_pug5 s1_pug[5] vss {cwire}
Cw_s1_pug4 s1_pug[4] vss {cwire}
Cw_s1_pug3 s1_pug[3] vss {cwire}
Cw_s1_pug2 s1_pug[2] vss {cwire}
Cw_s1_pug1 s1_pug[1] vss {cwire}
Cw_s1_pug0 s1_pug[0] vss {cwire}
Cw_s1_pdg6 s1_pdg[6] vss {cwire}
Cw_s1_pdg5 s1_pdg[5] vss {cwire}
Cw_s1_pdg4 s1_pdg[4] vss {cwire}
Cw_s1_pdg3 s1_pdg[3] vss {cwire}
Cw_s1_pdg2 s1_pdg[2] vss {cwire}
Cw_s1_pdg1 s1_pdg[1] vss {cwire}
Cw_s1_pdg0 s1_pdg[0] vss {cwire}

* segment 2
Xpre2 din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ s2_pug[7] s2_pug[6] s2_pug[5] s2_pug[4] s2_pug[3] s2_pug[2] s2_pug[1] s2_pug[0]
+ s2_pdg[6] s2_pdg[5] s2_pdg[4] s2_pdg[3] s2_pdg[2] s2_pdg[1] s2_pdg[0]
+ vdd vss predrv
Xleg2
+ s2_pug[7] s2_pug[6] s2_pug[5] s2_pug[4] s2_pug[3] s2_pug[2] s2_pug[1] s2_pug[0]
+ s2_pdg[6] s2_pdg[5] s2_pdg[4] s2_pdg[3] s2_pdg[2] s2_pdg[1] s2_pdg[0]
+ pad vdd vss drv_leg
Cw_s2_pug7 s2_pug[7] vss {cwire}
Cw_s2_pug6 s2_pug[6] vss {cwire}
Cw_s2_pug5 s2_pug[5] vss {cwire}
Cw_s2_pug4 s2_pug[4] vss {cwire}
Cw_s2_pug3 s2_pug[3] vss {cwire}
Cw_s2_pug2 s2_pug[2] vss {cwire}
Cw_s2_pug1 s2_pug[1] vss {cwire}
Cw_s2_pug0 s2_pug[0] vss {cwire}
Cw_s2_pdg6 s2_pdg[6] vss {cwire}
Cw_s2_pdg5 s2_pdg[5] vss {cwire}
Cw_s2_pdg4 s2_pdg[4] vss {cwire}
Cw_s2_pdg3 s2_pdg[3] vss {cwire}
Cw_s2_pdg2 s2_pdg[2] vss {cwire}
Cw_s2_pdg1 s2_pdg[1] vss {cwire}
Cw_s2_pdg0 s2_pdg[0] vss {cwire}

* segment 3
Xpre3 din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ s3_pug[7] s3_pug[6] s3_pug[5] s3_pug[4] s3_pug[3] s3_pug[2] s3_pug[1] s3_pug[0]
+ s3_pdg[6] s3_pdg[5] s3_pdg[4] s3_pdg[3] s3_pdg[2] s3_pdg[1] s3_pdg[0]
+ vdd vss predrv
Xleg3
+ s3_pug[7] s3_pug[6] s3_pug[5] s3_pug[4] s3_pug[3] s3_pug[2] s3_pug[1] s3_pug[0]
+ s3_pdg[6] s3_pdg[5] s3_pdg[4] s3_pdg[3] s3_pdg[2] s3_pdg[1] s3_pdg[0]
+ pad vdd vss drv_leg
Cw_s3_pug7 s3_pug[7] vss {cwire}
Cw_s3_pug6 s3_pug[6] vss {cwire}
Cw_s3_pug5 s3_pug[5] vss {cwire}
Cw_s3_pug4 s3_pug[4] vss {cwire}
Cw_s3_pug3 s3_pug[3] vss {cwire}
Cw_s3_pug2 s3_pug[2] vss {cwire}
Cw_s3_pug1 s3_pug[1] vss {cwire}
Cw_s3_pug0 s3_pug[0] vss {cwire}
Cw_s3_pdg6 s3_pdg[6] vss {cwire}
Cw_s3_pdg5 s3_pdg[5] vss {cwire}
Cw_s3_pdg4 s3_pdg[4] vss {cwire}
Cw_s3_pdg3 s3_pdg[3] vss {cwire}
Cw_s3_pdg2 s3_pdg[2] vss {cwire}
Cw_s3_pdg1 s3_pdg[1] vss {cwire}
Cw_s3_pdg0 s3_pdg[0] vss {cwire}

* segment 4
Xpre4 din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ s4_pug[7] s4_pug[6] s4_pug[5] s4_pug[4] s4_pug[3] s4_pug[2] s4_pug[1] s4_pug[0]
+ s4_pdg[6] s4_pdg[5] s4_pdg[4] s4_pdg[3] s4_pdg[2] s4_pdg[1] s4_pdg[0]
+ vdd vss predrv
Xleg4
+ s4_pug[7] s4_pug[6] s4_pug[5] s4_pug[4] s4_pug[3] s4_pug[2] s4_pug[1] s4_pug[0]
+ s4_pdg[6] s4_pdg[5] s4_pdg[4] s4_pdg[3] s4_pdg[2] s4_pdg[1] s4_pdg[0]
+ pad vdd vss drv_leg
Cw_s4_pug7 s4_pug[7] vss {cwire}
Cw_s4_pug6 s4_pug[6] vss {cwire}
Cw_s4_pug5 s4_pug[5] vss {cwire}
Cw_s4_pug4 s4_pug[4] vss {cwire}
Cw_s4_pug3 s4_pug[3] vss {cwire}
Cw_s4_pug2 s4_pug[2] vss {cwire}
Cw_s4_pug1 s4_pug[1] vss {cwire}
Cw_s4_pug0 s4_pug[0] vss {cwire}
Cw_s4_pdg6 s4_pdg[6] vss {cwire}
Cw_s4_pdg5 s4_pdg[5] vss {cwire}
Cw_s4_pdg4 s4_pdg[4] vss {cwire}
Cw_s4_pdg3 s4_pdg[3] vss {cwire}
Cw_s4_pdg2 s4_pdg[2] vss {cwire}
Cw_s4_pdg1 s4_pdg[1] vss {cwire}
Cw_s4_pdg0 s4_pdg[0] vss {cwire}

* segment 5
Xpre5 din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ s5_pug[7] s5_pug[6] s5_pug[5] s5_pug[4] s5_pug[3] s5_pug[2] s5_pug[1] s5_pug[0]
+ s5_pdg[6] s5_pdg[5] s5_pdg[4] s5_pdg[3] s5_pdg[2] s5_pdg[1] s5_pdg[0]
+ vdd vss predrv
Xleg5
+ s5_pug[7] s5_pug[6] s5_pug[5] s5_pug[4] s5_pug[3] s5_pug[2] s5_pug[1] s5_pug[0]
+ s5_pdg[6] s5_pdg[5] s5_pdg[4] s5_pdg[3] s5_pdg[2] s5_pdg[1] s5_pdg[0]
+ pad vdd vss drv_leg
Cw_s5_pug7 s5_pug[7] vss {cwire}
Cw_s5_pug6 s5_pug[6] vss {cwire}
Cw_s5_pug5 s5_pug[5] vss {cwire}
Cw_s5_pug4 s5_pug[4] vss {cwire}
Cw_s5_pug3 s5_pug[3] vss {cwire}
Cw_s5_pug2 s5_pug[2] vss {cwire}
Cw_s5_pug1 s5_pug[1] vss {cwire}
Cw_s5_pug0 s5_pug[0] vss {cwire}
Cw_s5_pdg6 s5_pdg[6] vss {cwire}
Cw_s5_pdg5 s5_pdg[5] vss {cwire}
Cw_s5_pdg4 s5_pdg[4] vss {cwire}
Cw_s5_pdg3 s5_pdg[3] vss {cwire}
Cw_s5_pdg2 s5_pdg[2] vss {cwire}
Cw_s5_pdg1 s5_pdg[1] vss {cwire}
Cw_s5_pdg0 s5_pdg[0] vss {cwire}

* segment 6
Xpre6 din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ s6_pug[7] s6_pug[6] s6_pug[5] s6_pug[4] s6_pug[3] s6_pug[2] s6_pug[1] s6_pug[0]
+ s6_pdg[6] s6_pdg[5] s6_pdg[4] s6_pdg[3] s6_pdg[2] s6_pdg[1] s6_pdg[0]
+ vdd vss predrv
Xleg6
+ s6_pug[7] s6_pug[6] s6_pug[5] s6_pug[4] s6_pug[3] s6_pug[2] s6_pug[1] s6_pug[0]
+ s6_pdg[6] s6_pdg[5] s6_pdg[4] s6_pdg[3] s6_pdg[2] s6_pdg[1] s6_pdg[0]
+ pad vdd vss drv_leg
Cw_s6_pug7 s6_pug[7] vss {cwire}
Cw_s6_pug6 s6_pug[6] vss {cwire}
Cw_s6_pug5 s6_pug[5] vss {cwire}
Cw_s6_pug4 s6_pug[4] vss {cwire}
Cw_s6_pug3 s6_pug[3] vss {cwire}
Cw_s6_pug2 s6_pug[2] vss {cwire}
Cw_s6_pug1 s6_pug[1] vss {cwire}
Cw_s6_pug0 s6_pug[0] vss {cwire}
Cw_s6_pdg6 s6_pdg[6] vss {cwire}
Cw_s6_pdg5 s6_pdg[5] vss {cwire}
Cw_s6_pdg4 s6_pdg[4] vss {cwire}
Cw_s6_pdg3 s6_pdg[3] vss {cwire}
Cw_s6_pdg2 s6_pdg[2] vss {cwire}
Cw_s6_pdg1 s6_pdg[1] vss {cwire}
Cw_s6_pdg0 s6_pdg[0] vss {cwire}

.ends dq_drv
