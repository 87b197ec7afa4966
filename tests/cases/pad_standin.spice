* =============================================================================
* pad_standin.spice : ideal stand-ins for the pad bench's cells
* =============================================================================

* Fingers are ideal conductances that their gate turns on, so six segments give
* 800 / (8 + pu) ohm of pull-up and 800 / (12 + pd) ohm of pull-down, and
* pu 12 or pd 8 gives 40 ohm. The pad carries 200 fF and the comparator input
* 30 fF, nothing else touches the pad.

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------

.subckt predrv din oe odt pu[6] pu[5] pu[4] pu[3] pu[2] pu[1] pu[0] pd[5] pd[4] pd[3] pd[2] pd[1] pd[0]
+ pug[7] pug[6] pug[5] pug[4] pug[3] pug[2] pug[1] pug[0] pdg[6] pdg[5] pdg[4] pdg[3] pdg[2] pdg[1] pdg[0] vdd vss
Bup   up   vss v = (v(din) > 0.35 && v(oe) > 0.35) ? 0.7 : 0
Bdown down vss v = ((v(din) < 0.35 && v(oe) > 0.35) || v(odt) > 0.35) ? 0.7 : 0
Bpug0 pug[0] vss v = v(up)
Bpug1 pug[1] vss v = (v(up) > 0.35 && v(pu[0]) > 0.35) ? 0.7 : 0
Bpug2 pug[2] vss v = (v(up) > 0.35 && v(pu[1]) > 0.35) ? 0.7 : 0
Bpug3 pug[3] vss v = (v(up) > 0.35 && v(pu[2]) > 0.35) ? 0.7 : 0
Bpug4 pug[4] vss v = (v(up) > 0.35 && v(pu[3]) > 0.35) ? 0.7 : 0
Bpug5 pug[5] vss v = (v(up) > 0.35 && v(pu[4]) > 0.35) ? 0.7 : 0
Bpug6 pug[6] vss v = (v(up) > 0.35 && v(pu[5]) > 0.35) ? 0.7 : 0
Bpug7 pug[7] vss v = (v(up) > 0.35 && v(pu[6]) > 0.35) ? 0.7 : 0
Bpdg0 pdg[0] vss v = v(down)
Bpdg1 pdg[1] vss v = (v(down) > 0.35 && v(pd[0]) > 0.35) ? 0.7 : 0
Bpdg2 pdg[2] vss v = (v(down) > 0.35 && v(pd[1]) > 0.35) ? 0.7 : 0
Bpdg3 pdg[3] vss v = (v(down) > 0.35 && v(pd[2]) > 0.35) ? 0.7 : 0
Bpdg4 pdg[4] vss v = (v(down) > 0.35 && v(pd[3]) > 0.35) ? 0.7 : 0
Bpdg5 pdg[5] vss v = (v(down) > 0.35 && v(pd[4]) > 0.35) ? 0.7 : 0
Bpdg6 pdg[6] vss v = (v(down) > 0.35 && v(pd[5]) > 0.35) ? 0.7 : 0
.ends predrv

.subckt drv_leg pug[7] pug[6] pug[5] pug[4] pug[3] pug[2] pug[1] pug[0] pdg[6] pdg[5] pdg[4] pdg[3] pdg[2] pdg[1] pdg[0]
+ pad vddq vss
Bup0 vddq pad I = v(pug[0]) > 0.35 ? v(vddq, pad) / 600 : 0
Bup1 vddq pad I = v(pug[1]) > 0.35 ? v(vddq, pad) / 4800 : 0
Bup2 vddq pad I = v(pug[2]) > 0.35 ? v(vddq, pad) / 2400 : 0
Bup3 vddq pad I = v(pug[3]) > 0.35 ? v(vddq, pad) / 1200 : 0
Bup4 vddq pad I = v(pug[4]) > 0.35 ? v(vddq, pad) / 600 : 0
Bup5 vddq pad I = v(pug[5]) > 0.35 ? v(vddq, pad) / 300 : 0
Bup6 vddq pad I = v(pug[6]) > 0.35 ? v(vddq, pad) / 150 : 0
Bup7 vddq pad I = v(pug[7]) > 0.35 ? v(vddq, pad) / 75 : 0

Bdn0 pad vss I = v(pdg[0]) > 0.35 ? v(pad, vss) / 400 : 0
Bdn1 pad vss I = v(pdg[1]) > 0.35 ? v(pad, vss) / 4800 : 0
Bdn2 pad vss I = v(pdg[2]) > 0.35 ? v(pad, vss) / 2400 : 0
Bdn3 pad vss I = v(pdg[3]) > 0.35 ? v(pad, vss) / 1200 : 0
Bdn4 pad vss I = v(pdg[4]) > 0.35 ? v(pad, vss) / 600 : 0
Bdn5 pad vss I = v(pdg[5]) > 0.35 ? v(pad, vss) / 300 : 0
Bdn6 pad vss I = v(pdg[6]) > 0.35 ? v(pad, vss) / 150 : 0
.ends drv_leg

.subckt pad_esd pad vss
Cpad pad vss 200f
.ends pad_esd

* -----------------------------------------------------------------------------
* Receiver
* -----------------------------------------------------------------------------

.subckt rx_comp inp inn vcal cal trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] outp outn vdd vss
Cin inp vss 30f
Rinn inn vss 1e9
Routp outp vss 1e6
Routn outn vss 1e6
.ends rx_comp

.subckt sampler inp inn clk trim[4] trim[3] trim[2] trim[1] trim[0] q qb vdd vss
Rq q vss 1e6
Rqb qb vss 1e6
.ends sampler

.subckt div2 clk rst clk2 vdd vss
Rclk2 clk2 vss 1e6
.ends div2

.subckt demux2 de do clk2 q[3] q[2] q[1] q[0] rclk vdd vss
Rq0 q[0] vss 1e6
Rq1 q[1] vss 1e6
Rq2 q[2] vss 1e6
Rq3 q[3] vss 1e6
Rrclk rclk vss 1e6
.ends demux2

.subckt vref_dac code[5] code[4] code[3] code[2] code[1] code[0] vref vcal vddq vss
Rtop vddq vref 3000
Rbot vref vss 1000
Rcal vref vcal 1
.ends vref_dac
