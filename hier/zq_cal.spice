* =============================================================================
* zq_cal.spice : ZQ loop, comparator and replica driver segments
* =============================================================================

.subckt zq_cal zq vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] zq_clk sel chop
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0] pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ zq_q vddq vdd vss

* RZQ (240 ohm) sits off-chip from zq to ground. With sel low the comparator
* sees half the zq pin, which the pull-up replica drives against RZQ. With sel
* high it sees half of mid, where a second pull-up replica at the same pu code
* works against the pull-down replica. zq_q is high when the selected node is
* above VDDQ/2. chop high swaps the comparator's inputs, so zq_q then reads the
* opposite way. Each net between cells carries one more {cwire} for the route.

* -----------------------------------------------------------------------------
* Pull-up replica against RZQ
* -----------------------------------------------------------------------------

Xpre_zq vdd vdd vss pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0] vss vss vss vss vss vss
+ a_pug[7] a_pug[6] a_pug[5] a_pug[4] a_pug[3] a_pug[2] a_pug[1] a_pug[0]
+ a_pdg[6] a_pdg[5] a_pdg[4] a_pdg[3] a_pdg[2] a_pdg[1] a_pdg[0] vdd vss predrv
Xleg_zq a_pug[7] a_pug[6] a_pug[5] a_pug[4] a_pug[3] a_pug[2] a_pug[1] a_pug[0]
+ a_pdg[6] a_pdg[5] a_pdg[4] a_pdg[3] a_pdg[2] a_pdg[1] a_pdg[0] zq vddq vss drv_leg

* -----------------------------------------------------------------------------
* Pull-up replica against the pull-down replica
* -----------------------------------------------------------------------------

Xpre_up vdd vdd vss pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0] vss vss vss vss vss vss
+ b_pug[7] b_pug[6] b_pug[5] b_pug[4] b_pug[3] b_pug[2] b_pug[1] b_pug[0]
+ b_pdg[6] b_pdg[5] b_pdg[4] b_pdg[3] b_pdg[2] b_pdg[1] b_pdg[0] vdd vss predrv
Xleg_up b_pug[7] b_pug[6] b_pug[5] b_pug[4] b_pug[3] b_pug[2] b_pug[1] b_pug[0]
+ b_pdg[6] b_pdg[5] b_pdg[4] b_pdg[3] b_pdg[2] b_pdg[1] b_pdg[0] mid vddq vss drv_leg

Xpre_dn vss vdd vss vss vss vss vss vss vss vss pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ c_pug[7] c_pug[6] c_pug[5] c_pug[4] c_pug[3] c_pug[2] c_pug[1] c_pug[0]
+ c_pdg[6] c_pdg[5] c_pdg[4] c_pdg[3] c_pdg[2] c_pdg[1] c_pdg[0] vdd vss predrv
Xleg_dn c_pug[7] c_pug[6] c_pug[5] c_pug[4] c_pug[3] c_pug[2] c_pug[1] c_pug[0]
+ c_pdg[6] c_pdg[5] c_pdg[4] c_pdg[3] c_pdg[2] c_pdg[1] c_pdg[0] mid vddq vss drv_leg

Cw_a_pug7 a_pug[7] vss {cwire}
Cw_a_pug6 a_pug[6] vss {cwire}
Cw_a_pug5 a_pug[5] vss {cwire}
Cw_a_pug4 a_pug[4] vss {cwire}
Cw_a_pug3 a_pug[3] vss {cwire}
Cw_a_pug2 a_pug[2] vss {cwire}
Cw_a_pug1 a_pug[1] vss {cwire}
Cw_a_pug0 a_pug[0] vss {cwire}
Cw_b_pug7 b_pug[7] vss {cwire}
Cw_b_pug6 b_pug[6] vss {cwire}
Cw_b_pug5 b_pug[5] vss {cwire}
Cw_b_pug4 b_pug[4] vss {cwire}
Cw_b_pug3 b_pug[3] vss {cwire}
Cw_b_pug2 b_pug[2] vss {cwire}
Cw_b_pug1 b_pug[1] vss {cwire}
Cw_b_pug0 b_pug[0] vss {cwire}
Cw_c_pdg6 c_pdg[6] vss {cwire}
Cw_c_pdg5 c_pdg[5] vss {cwire}
Cw_c_pdg4 c_pdg[4] vss {cwire}
Cw_c_pdg3 c_pdg[3] vss {cwire}
Cw_c_pdg2 c_pdg[2] vss {cwire}
Cw_c_pdg1 c_pdg[1] vss {cwire}
Cw_c_pdg0 c_pdg[0] vss {cwire}
Cw_mid    mid      vss {cwire}

* -----------------------------------------------------------------------------
* Dividers and input select
* -----------------------------------------------------------------------------
* The select switches are NMOS because both inputs sit near VDDQ/4, and they
* carry no DC current, so 8 fins settle well inside the 10 ns of the dividers.

Xsense_zq  zq  zq_half  ref_quarter vddq vss zq_sense
Xsense_mid mid mid_half mid_quarter vddq vss zq_sense

Nsel_zq  zq_half  selb zq_in vss nmos_lvt l=20e-9 nfin=8
Nsel_mid mid_half sel  zq_in vss nmos_lvt l=20e-9 nfin=8
Nselb_p  selb     sel  vdd   vdd pmos_lvt l=20e-9 nfin=2
Nselb_n  selb     sel  vss   vss nmos_lvt l=20e-9 nfin=1

Cw_zq_in       zq_in       vss {cwire}
Cw_selb        selb        vss {cwire}
Cw_ref_quarter ref_quarter vss {cwire}

* -----------------------------------------------------------------------------
* Chopper
* -----------------------------------------------------------------------------
* The chop switches also carry no DC current and sit in series with the select
* switches, so they take the same 8 fins and settle inside the dividers' time.

Nchop_zq_p  zq_in       chopb cmp_inp vss nmos_lvt l=20e-9 nfin=8
Nchop_ref_n ref_quarter chopb cmp_inn vss nmos_lvt l=20e-9 nfin=8
Nchop_ref_p ref_quarter chop  cmp_inp vss nmos_lvt l=20e-9 nfin=8
Nchop_zq_n  zq_in       chop  cmp_inn vss nmos_lvt l=20e-9 nfin=8
Nchopb_p    chopb       chop  vdd     vdd pmos_lvt l=20e-9 nfin=2
Nchopb_n    chopb       chop  vss     vss nmos_lvt l=20e-9 nfin=1

Cw_cmp_inp cmp_inp vss {cwire}
Cw_cmp_inn cmp_inn vss {cwire}
Cw_chopb   chopb   vss {cwire}

* -----------------------------------------------------------------------------
* Comparator and sampler
* -----------------------------------------------------------------------------

Xcomp cmp_inp cmp_inn vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ cmp_p cmp_n vdd vss rx_comp
Cw_cmp_p cmp_p vss {cwire}
Cw_cmp_n cmp_n vss {cwire}

* The ZQ sampler's own trim stays at code 0, because the comparator's trim
* and the chopped search take out its offset.
Xsample cmp_p cmp_n zq_clk vss vss vss vss vss zq_q zq_qb vdd vss sampler
Cw_zq_qb zq_qb vss {cwire}

.ends zq_cal
