* =============================================================================
* channel_standin.spice : resistor stand-in for the DQ channel ladder
* =============================================================================

* Each line runs straight through, DQ by 40 ohm and the neighbours by 1 mohm,
* and n1 couples into the DQ line's controller end through 1 kohm.

.subckt dq_channel c_dq c_n1 c_n2 d_dq d_n1 d_n2
Rdq c_dq d_dq 40
Rn1 c_n1 d_n1 1e-3
Rn2 c_n2 d_n2 1e-3
Rx  c_n1 c_dq 1000
.ends dq_channel

.subckt dqs_line c d
R1 c d 40
.ends dqs_line
