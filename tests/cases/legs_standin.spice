* =============================================================================
* legs_standin.spice : resistor stand-ins for predrv and drv_leg
* =============================================================================

* Every finger is an ideal resistor behind a switch, so a segment's ohms are
* known exactly: pull-up 4800 / (8 + code), pull-down 4800 / (12 + code).
* rshared sits between every finger and the pad, and a large value breaks the
* finger sum on purpose.

.param rshared=1e-3

.model standin_switch sw vt=0.35 vh=0 ron=1e-6 roff=1e15

* -----------------------------------------------------------------------------
* Predriver logic
* -----------------------------------------------------------------------------

.subckt predrv din oe odt pu6 pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0
+ pug7 pug6 pug5 pug4 pug3 pug2 pug1 pug0 pdg6 pdg5 pdg4 pdg3 pdg2 pdg1 pdg0 vdd vss
Bup   u   vss v = (v(din) > 0.35 && v(oe) > 0.35) ? 0.7 : 0
Bdown r   vss v = ((v(din) < 0.35 && v(oe) > 0.35) || v(odt) > 0.35) ? 0.7 : 0
Bpug0 pug0 vss v = v(u)
Bpug1 pug1 vss v = (v(u) > 0.35 && v(pu0) > 0.35) ? 0.7 : 0
Bpug2 pug2 vss v = (v(u) > 0.35 && v(pu1) > 0.35) ? 0.7 : 0
Bpug3 pug3 vss v = (v(u) > 0.35 && v(pu2) > 0.35) ? 0.7 : 0
Bpug4 pug4 vss v = (v(u) > 0.35 && v(pu3) > 0.35) ? 0.7 : 0
Bpug5 pug5 vss v = (v(u) > 0.35 && v(pu4) > 0.35) ? 0.7 : 0
Bpug6 pug6 vss v = (v(u) > 0.35 && v(pu5) > 0.35) ? 0.7 : 0
Bpug7 pug7 vss v = (v(u) > 0.35 && v(pu6) > 0.35) ? 0.7 : 0
Bpdg0 pdg0 vss v = v(r)
Bpdg1 pdg1 vss v = (v(r) > 0.35 && v(pd0) > 0.35) ? 0.7 : 0
Bpdg2 pdg2 vss v = (v(r) > 0.35 && v(pd1) > 0.35) ? 0.7 : 0
Bpdg3 pdg3 vss v = (v(r) > 0.35 && v(pd2) > 0.35) ? 0.7 : 0
Bpdg4 pdg4 vss v = (v(r) > 0.35 && v(pd3) > 0.35) ? 0.7 : 0
Bpdg5 pdg5 vss v = (v(r) > 0.35 && v(pd4) > 0.35) ? 0.7 : 0
Bpdg6 pdg6 vss v = (v(r) > 0.35 && v(pd5) > 0.35) ? 0.7 : 0
.ends predrv

* -----------------------------------------------------------------------------
* Switched resistor fingers
* -----------------------------------------------------------------------------

.subckt drv_leg pug7 pug6 pug5 pug4 pug3 pug2 pug1 pug0 pdg6 pdg5 pdg4 pdg3 pdg2 pdg1 pdg0
+ pad vddq vss
Rshared leg pad {rshared}

Sup0 vddq u0 pug0 vss standin_switch
Sup1 vddq u1 pug1 vss standin_switch
Sup2 vddq u2 pug2 vss standin_switch
Sup3 vddq u3 pug3 vss standin_switch
Sup4 vddq u4 pug4 vss standin_switch
Sup5 vddq u5 pug5 vss standin_switch
Sup6 vddq u6 pug6 vss standin_switch
Sup7 vddq u7 pug7 vss standin_switch
Rup0 u0 leg 600
Rup1 u1 leg 4800
Rup2 u2 leg 2400
Rup3 u3 leg 1200
Rup4 u4 leg 600
Rup5 u5 leg 300
Rup6 u6 leg 150
Rup7 u7 leg 75

Sdn0 d0 vss pdg0 vss standin_switch
Sdn1 d1 vss pdg1 vss standin_switch
Sdn2 d2 vss pdg2 vss standin_switch
Sdn3 d3 vss pdg3 vss standin_switch
Sdn4 d4 vss pdg4 vss standin_switch
Sdn5 d5 vss pdg5 vss standin_switch
Sdn6 d6 vss pdg6 vss standin_switch
Rdn0 leg d0 400
Rdn1 leg d1 4800
Rdn2 leg d2 2400
Rdn3 leg d3 1200
Rdn4 leg d4 600
Rdn5 leg d5 300
Rdn6 leg d6 150
.ends drv_leg
