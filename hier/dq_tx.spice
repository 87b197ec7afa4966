* =============================================================================
* dq_tx.spice : write path, serialiser and driver
* =============================================================================

.subckt dq_tx d0 d1 d2 d3 ck0 ck90 ck180 ck270 oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ pad vdd vss

Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 din vdd vss ser4
Xdrv din oe odt
+ pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0]
+ pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ pad vdd vss dq_drv
Cw_din din vss {cwire}

.ends dq_tx
