v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predrv.sch : finger gating of one driver segment} -400 -500 0 0 0.3 0.3 {}
T {data split: the pass gate matches the inverter delay} -400 -300 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} -300 -160 0 0 {name=Npdn l=20e-9 nfin=3}
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=dn}
C {lab_pin.sym} -320 -160 0 0 {name=l2 lab=din}
C {lab_pin.sym} -280 -190 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -160 0 1 {name=l4 lab=vdd}
T {3 fins: din to the pull-down side} -260 -210 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} -300 -40 0 0 {name=Nndn l=20e-9 nfin=3}
C {lab_pin.sym} -280 -70 0 1 {name=l5 lab=dn}
C {lab_pin.sym} -320 -40 0 0 {name=l6 lab=din}
C {lab_pin.sym} -280 -10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -40 0 1 {name=l8 lab=vss}
C {devices/nfet_lvt.sym} 0 -40 0 0 {name=Nndp l=20e-9 nfin=3}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=dp}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -10 0 1 {name=l11 lab=din}
C {lab_pin.sym} 20 -40 0 1 {name=l12 lab=vss}
T {3 fins, always on: inverter delay on the pull-up side} 40 -90 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 0 -160 0 0 {name=Npdp l=20e-9 nfin=3}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=dp}
C {lab_pin.sym} -20 -160 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 -190 0 1 {name=l15 lab=din}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=vdd}
C {devices/pfet_lvt.sym} -300 190 0 0 {name=Npodtb l=20e-9 nfin=1}
C {lab_pin.sym} -280 220 0 1 {name=l17 lab=odtb}
C {lab_pin.sym} -320 190 0 0 {name=l18 lab=odt}
C {lab_pin.sym} -280 160 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -280 190 0 1 {name=l20 lab=vdd}
T {1 fin: static} -260 140 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} -300 310 0 0 {name=Nnodtb l=20e-9 nfin=1}
C {lab_pin.sym} -280 280 0 1 {name=l21 lab=odtb}
C {lab_pin.sym} -320 310 0 0 {name=l22 lab=odt}
C {lab_pin.sym} -280 340 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 310 0 1 {name=l24 lab=vss}
T {requests: three stages from din on both sides} -400 450 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 640 0 0 {name=Npua_0 l=20e-9 nfin=3}
C {lab_pin.sym} 20 670 0 1 {name=l25 lab=ua}
C {lab_pin.sym} -20 640 0 0 {name=l26 lab=dp}
C {lab_pin.sym} 20 610 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l28 lab=vdd}
T {3/3 fins} 40 590 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 120 640 0 0 {name=Npua_1 l=20e-9 nfin=3}
C {lab_pin.sym} 140 670 0 1 {name=l29 lab=ua}
C {lab_pin.sym} 100 640 0 0 {name=l30 lab=oe}
C {lab_pin.sym} 140 610 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 140 640 0 1 {name=l32 lab=vdd}
C {devices/nfet_lvt.sym} 0 760 0 0 {name=Nnua_0 l=20e-9 nfin=3}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=ua}
C {lab_pin.sym} -20 760 0 0 {name=l34 lab=dp}
C {lab_pin.sym} 20 790 0 1 {name=l35 lab=ua_x0}
C {lab_pin.sym} 20 760 0 1 {name=l36 lab=vss}
C {devices/nfet_lvt.sym} 0 850 0 0 {name=Nnua_1 l=20e-9 nfin=3}
C {lab_pin.sym} 20 820 0 1 {name=l37 lab=ua_x0}
C {lab_pin.sym} -20 850 0 0 {name=l38 lab=oe}
C {lab_pin.sym} 20 880 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l40 lab=vss}
C {devices/pfet_lvt.sym} 300 640 0 0 {name=Npu l=20e-9 nfin=8}
C {lab_pin.sym} 320 670 0 1 {name=l41 lab=u}
C {lab_pin.sym} 280 640 0 0 {name=l42 lab=ua}
C {lab_pin.sym} 320 610 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 640 0 1 {name=l44 lab=vdd}
T {4/8 fins: slow fall, the follower turns on late} 340 590 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 300 760 0 0 {name=Nnu l=20e-9 nfin=4}
C {lab_pin.sym} 320 730 0 1 {name=l45 lab=u}
C {lab_pin.sym} 280 760 0 0 {name=l46 lab=ua}
C {lab_pin.sym} 320 790 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=l48 lab=vss}
C {devices/pfet_lvt.sym} 0 1040 0 0 {name=Npra_0 l=20e-9 nfin=3}
C {lab_pin.sym} 20 1070 0 1 {name=l49 lab=ra}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 20 1010 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l52 lab=vdd}
T {3/3 fins} 40 990 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 120 1040 0 0 {name=Npra_1 l=20e-9 nfin=3}
C {lab_pin.sym} 140 1070 0 1 {name=l53 lab=ra}
C {lab_pin.sym} 100 1040 0 0 {name=l54 lab=oe}
C {lab_pin.sym} 140 1010 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 140 1040 0 1 {name=l56 lab=vdd}
C {devices/nfet_lvt.sym} 0 1160 0 0 {name=Nnra_0 l=20e-9 nfin=3}
C {lab_pin.sym} 20 1130 0 1 {name=l57 lab=ra}
C {lab_pin.sym} -20 1160 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 20 1190 0 1 {name=l59 lab=ra_x0}
C {lab_pin.sym} 20 1160 0 1 {name=l60 lab=vss}
C {devices/nfet_lvt.sym} 0 1250 0 0 {name=Nnra_1 l=20e-9 nfin=3}
C {lab_pin.sym} 20 1220 0 1 {name=l61 lab=ra_x0}
C {lab_pin.sym} -20 1250 0 0 {name=l62 lab=oe}
C {lab_pin.sym} 20 1280 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l64 lab=vss}
C {devices/pfet_lvt.sym} 300 1040 0 0 {name=Npr_0 l=20e-9 nfin=4}
C {lab_pin.sym} 320 1070 0 1 {name=l65 lab=r}
C {lab_pin.sym} 280 1040 0 0 {name=l66 lab=ra}
C {lab_pin.sym} 320 1010 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 320 1040 0 1 {name=l68 lab=vdd}
T {8/4 fins: slow rise, same balance} 340 990 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 1040 0 0 {name=Npr_1 l=20e-9 nfin=4}
C {lab_pin.sym} 440 1070 0 1 {name=l69 lab=r}
C {lab_pin.sym} 400 1040 0 0 {name=l70 lab=odtb}
C {lab_pin.sym} 440 1010 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 440 1040 0 1 {name=l72 lab=vdd}
C {devices/nfet_lvt.sym} 300 1160 0 0 {name=Nnr_0 l=20e-9 nfin=8}
C {lab_pin.sym} 320 1130 0 1 {name=l73 lab=r}
C {lab_pin.sym} 280 1160 0 0 {name=l74 lab=ra}
C {lab_pin.sym} 320 1190 0 1 {name=l75 lab=r_x0}
C {lab_pin.sym} 320 1160 0 1 {name=l76 lab=vss}
C {devices/nfet_lvt.sym} 300 1250 0 0 {name=Nnr_1 l=20e-9 nfin=8}
C {lab_pin.sym} 320 1220 0 1 {name=l77 lab=r_x0}
C {lab_pin.sym} 280 1250 0 0 {name=l78 lab=odtb}
C {lab_pin.sym} 320 1280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 1250 0 1 {name=l80 lab=vss}
T {finger gates: the base NAND has its second input tied high to match the delay} 500 -450 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 700 -360 0 0 {name=Npug0a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 720 -330 0 1 {name=l81 lab=ug0a}
C {lab_pin.sym} 680 -360 0 0 {name=l82 lab=u}
C {lab_pin.sym} 720 -390 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 720 -360 0 1 {name=l84 lab=vdd}
T {2/2 fins} 740 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 820 -360 0 0 {name=Npug0a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 840 -330 0 1 {name=l85 lab=ug0a}
C {lab_pin.sym} 800 -360 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 840 -390 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 840 -360 0 1 {name=l88 lab=vdd}
C {devices/nfet_lvt.sym} 700 -240 0 0 {name=Nnug0a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 720 -270 0 1 {name=l89 lab=ug0a}
C {lab_pin.sym} 680 -240 0 0 {name=l90 lab=u}
C {lab_pin.sym} 720 -210 0 1 {name=l91 lab=ug0a_x0}
C {lab_pin.sym} 720 -240 0 1 {name=l92 lab=vss}
C {devices/nfet_lvt.sym} 700 -150 0 0 {name=Nnug0a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 720 -180 0 1 {name=l93 lab=ug0a_x0}
C {lab_pin.sym} 680 -150 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 720 -120 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l96 lab=vss}
C {devices/pfet_lvt.sym} 960 -360 0 0 {name=Npug0 l=20e-9 nfin=6}
C {lab_pin.sym} 980 -330 0 1 {name=l97 lab=pug[0]}
C {lab_pin.sym} 940 -360 0 0 {name=l98 lab=ug0a}
C {lab_pin.sym} 980 -390 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 980 -360 0 1 {name=l100 lab=vdd}
T {6/6 fins: 72-fin gate in about 10 ps} 1000 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 960 -240 0 0 {name=Nnug0 l=20e-9 nfin=6}
C {lab_pin.sym} 980 -270 0 1 {name=l101 lab=pug[0]}
C {lab_pin.sym} 940 -240 0 0 {name=l102 lab=ug0a}
C {lab_pin.sym} 980 -210 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 -240 0 1 {name=l104 lab=vss}
C {devices/pfet_lvt.sym} 1180 -360 0 0 {name=Npug1a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l105 lab=ug1a}
C {lab_pin.sym} 1160 -360 0 0 {name=l106 lab=u}
C {lab_pin.sym} 1200 -390 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1200 -360 0 1 {name=l108 lab=vdd}
T {1/1 fins} 1220 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1300 -360 0 0 {name=Npug1a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1320 -330 0 1 {name=l109 lab=ug1a}
C {lab_pin.sym} 1280 -360 0 0 {name=l110 lab=pu[0]}
C {lab_pin.sym} 1320 -390 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1320 -360 0 1 {name=l112 lab=vdd}
C {devices/nfet_lvt.sym} 1180 -240 0 0 {name=Nnug1a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1200 -270 0 1 {name=l113 lab=ug1a}
C {lab_pin.sym} 1160 -240 0 0 {name=l114 lab=u}
C {lab_pin.sym} 1200 -210 0 1 {name=l115 lab=ug1a_x0}
C {lab_pin.sym} 1200 -240 0 1 {name=l116 lab=vss}
C {devices/nfet_lvt.sym} 1180 -150 0 0 {name=Nnug1a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1200 -180 0 1 {name=l117 lab=ug1a_x0}
C {lab_pin.sym} 1160 -150 0 0 {name=l118 lab=pu[0]}
C {lab_pin.sym} 1200 -120 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1200 -150 0 1 {name=l120 lab=vss}
C {devices/pfet_lvt.sym} 1440 -360 0 0 {name=Npug1 l=20e-9 nfin=1}
C {lab_pin.sym} 1460 -330 0 1 {name=l121 lab=pug[1]}
C {lab_pin.sym} 1420 -360 0 0 {name=l122 lab=ug1a}
C {lab_pin.sym} 1460 -390 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1460 -360 0 1 {name=l124 lab=vdd}
T {1/1 fins: 5-fin gate in about 10 ps} 1480 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1440 -240 0 0 {name=Nnug1 l=20e-9 nfin=1}
C {lab_pin.sym} 1460 -270 0 1 {name=l125 lab=pug[1]}
C {lab_pin.sym} 1420 -240 0 0 {name=l126 lab=ug1a}
C {lab_pin.sym} 1460 -210 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1460 -240 0 1 {name=l128 lab=vss}
C {devices/pfet_lvt.sym} 1660 -360 0 0 {name=Npug2a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1680 -330 0 1 {name=l129 lab=ug2a}
C {lab_pin.sym} 1640 -360 0 0 {name=l130 lab=u}
C {lab_pin.sym} 1680 -390 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1680 -360 0 1 {name=l132 lab=vdd}
T {1/1 fins} 1700 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1780 -360 0 0 {name=Npug2a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l133 lab=ug2a}
C {lab_pin.sym} 1760 -360 0 0 {name=l134 lab=pu[1]}
C {lab_pin.sym} 1800 -390 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1800 -360 0 1 {name=l136 lab=vdd}
C {devices/nfet_lvt.sym} 1660 -240 0 0 {name=Nnug2a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1680 -270 0 1 {name=l137 lab=ug2a}
C {lab_pin.sym} 1640 -240 0 0 {name=l138 lab=u}
C {lab_pin.sym} 1680 -210 0 1 {name=l139 lab=ug2a_x0}
C {lab_pin.sym} 1680 -240 0 1 {name=l140 lab=vss}
C {devices/nfet_lvt.sym} 1660 -150 0 0 {name=Nnug2a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1680 -180 0 1 {name=l141 lab=ug2a_x0}
C {lab_pin.sym} 1640 -150 0 0 {name=l142 lab=pu[1]}
C {lab_pin.sym} 1680 -120 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1680 -150 0 1 {name=l144 lab=vss}
C {devices/pfet_lvt.sym} 1920 -360 0 0 {name=Npug2 l=20e-9 nfin=1}
C {lab_pin.sym} 1940 -330 0 1 {name=l145 lab=pug[2]}
C {lab_pin.sym} 1900 -360 0 0 {name=l146 lab=ug2a}
C {lab_pin.sym} 1940 -390 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1940 -360 0 1 {name=l148 lab=vdd}
T {1/1 fins: 9-fin gate in about 10 ps} 1960 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1920 -240 0 0 {name=Nnug2 l=20e-9 nfin=1}
C {lab_pin.sym} 1940 -270 0 1 {name=l149 lab=pug[2]}
C {lab_pin.sym} 1900 -240 0 0 {name=l150 lab=ug2a}
C {lab_pin.sym} 1940 -210 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1940 -240 0 1 {name=l152 lab=vss}
C {devices/pfet_lvt.sym} 2140 -360 0 0 {name=Npug3a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2160 -330 0 1 {name=l153 lab=ug3a}
C {lab_pin.sym} 2120 -360 0 0 {name=l154 lab=u}
C {lab_pin.sym} 2160 -390 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2160 -360 0 1 {name=l156 lab=vdd}
T {1/1 fins} 2180 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 2260 -360 0 0 {name=Npug3a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2280 -330 0 1 {name=l157 lab=ug3a}
C {lab_pin.sym} 2240 -360 0 0 {name=l158 lab=pu[2]}
C {lab_pin.sym} 2280 -390 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2280 -360 0 1 {name=l160 lab=vdd}
C {devices/nfet_lvt.sym} 2140 -240 0 0 {name=Nnug3a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2160 -270 0 1 {name=l161 lab=ug3a}
C {lab_pin.sym} 2120 -240 0 0 {name=l162 lab=u}
C {lab_pin.sym} 2160 -210 0 1 {name=l163 lab=ug3a_x0}
C {lab_pin.sym} 2160 -240 0 1 {name=l164 lab=vss}
C {devices/nfet_lvt.sym} 2140 -150 0 0 {name=Nnug3a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2160 -180 0 1 {name=l165 lab=ug3a_x0}
C {lab_pin.sym} 2120 -150 0 0 {name=l166 lab=pu[2]}
C {lab_pin.sym} 2160 -120 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2160 -150 0 1 {name=l168 lab=vss}
C {devices/pfet_lvt.sym} 2400 -360 0 0 {name=Npug3 l=20e-9 nfin=2}
C {lab_pin.sym} 2420 -330 0 1 {name=l169 lab=pug[3]}
C {lab_pin.sym} 2380 -360 0 0 {name=l170 lab=ug3a}
C {lab_pin.sym} 2420 -390 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2420 -360 0 1 {name=l172 lab=vdd}
T {2/2 fins: 18-fin gate in about 10 ps} 2440 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 2400 -240 0 0 {name=Nnug3 l=20e-9 nfin=2}
C {lab_pin.sym} 2420 -270 0 1 {name=l173 lab=pug[3]}
C {lab_pin.sym} 2380 -240 0 0 {name=l174 lab=ug3a}
C {lab_pin.sym} 2420 -210 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2420 -240 0 1 {name=l176 lab=vss}
C {devices/pfet_lvt.sym} 2620 -360 0 0 {name=Npug4a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2640 -330 0 1 {name=l177 lab=ug4a}
C {lab_pin.sym} 2600 -360 0 0 {name=l178 lab=u}
C {lab_pin.sym} 2640 -390 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2640 -360 0 1 {name=l180 lab=vdd}
T {1/1 fins} 2660 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 2740 -360 0 0 {name=Npug4a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2760 -330 0 1 {name=l181 lab=ug4a}
C {lab_pin.sym} 2720 -360 0 0 {name=l182 lab=pu[3]}
C {lab_pin.sym} 2760 -390 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2760 -360 0 1 {name=l184 lab=vdd}
C {devices/nfet_lvt.sym} 2620 -240 0 0 {name=Nnug4a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2640 -270 0 1 {name=l185 lab=ug4a}
C {lab_pin.sym} 2600 -240 0 0 {name=l186 lab=u}
C {lab_pin.sym} 2640 -210 0 1 {name=l187 lab=ug4a_x0}
C {lab_pin.sym} 2640 -240 0 1 {name=l188 lab=vss}
C {devices/nfet_lvt.sym} 2620 -150 0 0 {name=Nnug4a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2640 -180 0 1 {name=l189 lab=ug4a_x0}
C {lab_pin.sym} 2600 -150 0 0 {name=l190 lab=pu[3]}
C {lab_pin.sym} 2640 -120 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2640 -150 0 1 {name=l192 lab=vss}
C {devices/pfet_lvt.sym} 2880 -360 0 0 {name=Npug4 l=20e-9 nfin=3}
C {lab_pin.sym} 2900 -330 0 1 {name=l193 lab=pug[4]}
C {lab_pin.sym} 2860 -360 0 0 {name=l194 lab=ug4a}
C {lab_pin.sym} 2900 -390 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2900 -360 0 1 {name=l196 lab=vdd}
T {3/3 fins: 36-fin gate in about 10 ps} 2920 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 2880 -240 0 0 {name=Nnug4 l=20e-9 nfin=3}
C {lab_pin.sym} 2900 -270 0 1 {name=l197 lab=pug[4]}
C {lab_pin.sym} 2860 -240 0 0 {name=l198 lab=ug4a}
C {lab_pin.sym} 2900 -210 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2900 -240 0 1 {name=l200 lab=vss}
C {devices/pfet_lvt.sym} 3100 -360 0 0 {name=Npug5a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 3120 -330 0 1 {name=l201 lab=ug5a}
C {lab_pin.sym} 3080 -360 0 0 {name=l202 lab=u}
C {lab_pin.sym} 3120 -390 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 3120 -360 0 1 {name=l204 lab=vdd}
T {2/2 fins} 3140 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 3220 -360 0 0 {name=Npug5a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 3240 -330 0 1 {name=l205 lab=ug5a}
C {lab_pin.sym} 3200 -360 0 0 {name=l206 lab=pu[4]}
C {lab_pin.sym} 3240 -390 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3240 -360 0 1 {name=l208 lab=vdd}
C {devices/nfet_lvt.sym} 3100 -240 0 0 {name=Nnug5a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 3120 -270 0 1 {name=l209 lab=ug5a}
C {lab_pin.sym} 3080 -240 0 0 {name=l210 lab=u}
C {lab_pin.sym} 3120 -210 0 1 {name=l211 lab=ug5a_x0}
C {lab_pin.sym} 3120 -240 0 1 {name=l212 lab=vss}
C {devices/nfet_lvt.sym} 3100 -150 0 0 {name=Nnug5a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 3120 -180 0 1 {name=l213 lab=ug5a_x0}
C {lab_pin.sym} 3080 -150 0 0 {name=l214 lab=pu[4]}
C {lab_pin.sym} 3120 -120 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3120 -150 0 1 {name=l216 lab=vss}
C {devices/pfet_lvt.sym} 3360 -360 0 0 {name=Npug5 l=20e-9 nfin=6}
C {lab_pin.sym} 3380 -330 0 1 {name=l217 lab=pug[5]}
C {lab_pin.sym} 3340 -360 0 0 {name=l218 lab=ug5a}
C {lab_pin.sym} 3380 -390 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 3380 -360 0 1 {name=l220 lab=vdd}
T {6/6 fins: 72-fin gate in about 10 ps} 3400 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 3360 -240 0 0 {name=Nnug5 l=20e-9 nfin=6}
C {lab_pin.sym} 3380 -270 0 1 {name=l221 lab=pug[5]}
C {lab_pin.sym} 3340 -240 0 0 {name=l222 lab=ug5a}
C {lab_pin.sym} 3380 -210 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3380 -240 0 1 {name=l224 lab=vss}
C {devices/pfet_lvt.sym} 3580 -360 0 0 {name=Npug6a_0 l=20e-9 nfin=4}
C {lab_pin.sym} 3600 -330 0 1 {name=l225 lab=ug6a}
C {lab_pin.sym} 3560 -360 0 0 {name=l226 lab=u}
C {lab_pin.sym} 3600 -390 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3600 -360 0 1 {name=l228 lab=vdd}
T {4/4 fins} 3620 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 3700 -360 0 0 {name=Npug6a_1 l=20e-9 nfin=4}
C {lab_pin.sym} 3720 -330 0 1 {name=l229 lab=ug6a}
C {lab_pin.sym} 3680 -360 0 0 {name=l230 lab=pu[5]}
C {lab_pin.sym} 3720 -390 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 3720 -360 0 1 {name=l232 lab=vdd}
C {devices/nfet_lvt.sym} 3580 -240 0 0 {name=Nnug6a_0 l=20e-9 nfin=4}
C {lab_pin.sym} 3600 -270 0 1 {name=l233 lab=ug6a}
C {lab_pin.sym} 3560 -240 0 0 {name=l234 lab=u}
C {lab_pin.sym} 3600 -210 0 1 {name=l235 lab=ug6a_x0}
C {lab_pin.sym} 3600 -240 0 1 {name=l236 lab=vss}
C {devices/nfet_lvt.sym} 3580 -150 0 0 {name=Nnug6a_1 l=20e-9 nfin=4}
C {lab_pin.sym} 3600 -180 0 1 {name=l237 lab=ug6a_x0}
C {lab_pin.sym} 3560 -150 0 0 {name=l238 lab=pu[5]}
C {lab_pin.sym} 3600 -120 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3600 -150 0 1 {name=l240 lab=vss}
C {devices/pfet_lvt.sym} 3840 -360 0 0 {name=Npug6 l=20e-9 nfin=12}
C {lab_pin.sym} 3860 -330 0 1 {name=l241 lab=pug[6]}
C {lab_pin.sym} 3820 -360 0 0 {name=l242 lab=ug6a}
C {lab_pin.sym} 3860 -390 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3860 -360 0 1 {name=l244 lab=vdd}
T {12/12 fins: 144-fin gate in about 10 ps} 3880 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 3840 -240 0 0 {name=Nnug6 l=20e-9 nfin=12}
C {lab_pin.sym} 3860 -270 0 1 {name=l245 lab=pug[6]}
C {lab_pin.sym} 3820 -240 0 0 {name=l246 lab=ug6a}
C {lab_pin.sym} 3860 -210 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3860 -240 0 1 {name=l248 lab=vss}
C {devices/pfet_lvt.sym} 4060 -360 0 0 {name=Npug7a_0 l=20e-9 nfin=8}
C {lab_pin.sym} 4080 -330 0 1 {name=l249 lab=ug7a}
C {lab_pin.sym} 4040 -360 0 0 {name=l250 lab=u}
C {lab_pin.sym} 4080 -390 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4080 -360 0 1 {name=l252 lab=vdd}
T {8/8 fins} 4100 -410 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 4180 -360 0 0 {name=Npug7a_1 l=20e-9 nfin=8}
C {lab_pin.sym} 4200 -330 0 1 {name=l253 lab=ug7a}
C {lab_pin.sym} 4160 -360 0 0 {name=l254 lab=pu[6]}
C {lab_pin.sym} 4200 -390 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 4200 -360 0 1 {name=l256 lab=vdd}
C {devices/nfet_lvt.sym} 4060 -240 0 0 {name=Nnug7a_0 l=20e-9 nfin=8}
C {lab_pin.sym} 4080 -270 0 1 {name=l257 lab=ug7a}
C {lab_pin.sym} 4040 -240 0 0 {name=l258 lab=u}
C {lab_pin.sym} 4080 -210 0 1 {name=l259 lab=ug7a_x0}
C {lab_pin.sym} 4080 -240 0 1 {name=l260 lab=vss}
C {devices/nfet_lvt.sym} 4060 -150 0 0 {name=Nnug7a_1 l=20e-9 nfin=8}
C {lab_pin.sym} 4080 -180 0 1 {name=l261 lab=ug7a_x0}
C {lab_pin.sym} 4040 -150 0 0 {name=l262 lab=pu[6]}
C {lab_pin.sym} 4080 -120 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 4080 -150 0 1 {name=l264 lab=vss}
C {devices/pfet_lvt.sym} 4320 -360 0 0 {name=Npug7 l=20e-9 nfin=24}
C {lab_pin.sym} 4340 -330 0 1 {name=l265 lab=pug[7]}
C {lab_pin.sym} 4300 -360 0 0 {name=l266 lab=ug7a}
C {lab_pin.sym} 4340 -390 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 4340 -360 0 1 {name=l268 lab=vdd}
T {24/24 fins: 288-fin gate in about 10 ps} 4360 -410 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 4320 -240 0 0 {name=Nnug7 l=20e-9 nfin=24}
C {lab_pin.sym} 4340 -270 0 1 {name=l269 lab=pug[7]}
C {lab_pin.sym} 4300 -240 0 0 {name=l270 lab=ug7a}
C {lab_pin.sym} 4340 -210 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 4340 -240 0 1 {name=l272 lab=vss}
C {devices/pfet_lvt.sym} 700 240 0 0 {name=Npdg0a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 720 270 0 1 {name=l273 lab=dg0a}
C {lab_pin.sym} 680 240 0 0 {name=l274 lab=r}
C {lab_pin.sym} 720 210 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 720 240 0 1 {name=l276 lab=vdd}
T {2/2 fins} 740 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 820 240 0 0 {name=Npdg0a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 840 270 0 1 {name=l277 lab=dg0a}
C {lab_pin.sym} 800 240 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 840 210 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 840 240 0 1 {name=l280 lab=vdd}
C {devices/nfet_lvt.sym} 700 360 0 0 {name=Nndg0a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 720 330 0 1 {name=l281 lab=dg0a}
C {lab_pin.sym} 680 360 0 0 {name=l282 lab=r}
C {lab_pin.sym} 720 390 0 1 {name=l283 lab=dg0a_x0}
C {lab_pin.sym} 720 360 0 1 {name=l284 lab=vss}
C {devices/nfet_lvt.sym} 700 450 0 0 {name=Nndg0a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 720 420 0 1 {name=l285 lab=dg0a_x0}
C {lab_pin.sym} 680 450 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l288 lab=vss}
C {devices/pfet_lvt.sym} 960 240 0 0 {name=Npdg0 l=20e-9 nfin=4}
C {lab_pin.sym} 980 270 0 1 {name=l289 lab=pdg[0]}
C {lab_pin.sym} 940 240 0 0 {name=l290 lab=dg0a}
C {lab_pin.sym} 980 210 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 980 240 0 1 {name=l292 lab=vdd}
T {4/4 fins: 24-fin gate in about 10 ps} 1000 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 960 360 0 0 {name=Nndg0 l=20e-9 nfin=4}
C {lab_pin.sym} 980 330 0 1 {name=l293 lab=pdg[0]}
C {lab_pin.sym} 940 360 0 0 {name=l294 lab=dg0a}
C {lab_pin.sym} 980 390 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 980 360 0 1 {name=l296 lab=vss}
C {devices/pfet_lvt.sym} 1180 240 0 0 {name=Npdg1a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1200 270 0 1 {name=l297 lab=dg1a}
C {lab_pin.sym} 1160 240 0 0 {name=l298 lab=r}
C {lab_pin.sym} 1200 210 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1200 240 0 1 {name=l300 lab=vdd}
T {1/1 fins} 1220 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1300 240 0 0 {name=Npdg1a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1320 270 0 1 {name=l301 lab=dg1a}
C {lab_pin.sym} 1280 240 0 0 {name=l302 lab=pd[0]}
C {lab_pin.sym} 1320 210 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1320 240 0 1 {name=l304 lab=vdd}
C {devices/nfet_lvt.sym} 1180 360 0 0 {name=Nndg1a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1200 330 0 1 {name=l305 lab=dg1a}
C {lab_pin.sym} 1160 360 0 0 {name=l306 lab=r}
C {lab_pin.sym} 1200 390 0 1 {name=l307 lab=dg1a_x0}
C {lab_pin.sym} 1200 360 0 1 {name=l308 lab=vss}
C {devices/nfet_lvt.sym} 1180 450 0 0 {name=Nndg1a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1200 420 0 1 {name=l309 lab=dg1a_x0}
C {lab_pin.sym} 1160 450 0 0 {name=l310 lab=pd[0]}
C {lab_pin.sym} 1200 480 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1200 450 0 1 {name=l312 lab=vss}
C {devices/pfet_lvt.sym} 1440 240 0 0 {name=Npdg1 l=20e-9 nfin=1}
C {lab_pin.sym} 1460 270 0 1 {name=l313 lab=pdg[1]}
C {lab_pin.sym} 1420 240 0 0 {name=l314 lab=dg1a}
C {lab_pin.sym} 1460 210 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1460 240 0 1 {name=l316 lab=vdd}
T {1/1 fins: 1-fin gate in about 10 ps} 1480 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1440 360 0 0 {name=Nndg1 l=20e-9 nfin=1}
C {lab_pin.sym} 1460 330 0 1 {name=l317 lab=pdg[1]}
C {lab_pin.sym} 1420 360 0 0 {name=l318 lab=dg1a}
C {lab_pin.sym} 1460 390 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1460 360 0 1 {name=l320 lab=vss}
C {devices/pfet_lvt.sym} 1660 240 0 0 {name=Npdg2a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1680 270 0 1 {name=l321 lab=dg2a}
C {lab_pin.sym} 1640 240 0 0 {name=l322 lab=r}
C {lab_pin.sym} 1680 210 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1680 240 0 1 {name=l324 lab=vdd}
T {1/1 fins} 1700 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1780 240 0 0 {name=Npdg2a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1800 270 0 1 {name=l325 lab=dg2a}
C {lab_pin.sym} 1760 240 0 0 {name=l326 lab=pd[1]}
C {lab_pin.sym} 1800 210 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 1800 240 0 1 {name=l328 lab=vdd}
C {devices/nfet_lvt.sym} 1660 360 0 0 {name=Nndg2a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 1680 330 0 1 {name=l329 lab=dg2a}
C {lab_pin.sym} 1640 360 0 0 {name=l330 lab=r}
C {lab_pin.sym} 1680 390 0 1 {name=l331 lab=dg2a_x0}
C {lab_pin.sym} 1680 360 0 1 {name=l332 lab=vss}
C {devices/nfet_lvt.sym} 1660 450 0 0 {name=Nndg2a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 1680 420 0 1 {name=l333 lab=dg2a_x0}
C {lab_pin.sym} 1640 450 0 0 {name=l334 lab=pd[1]}
C {lab_pin.sym} 1680 480 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1680 450 0 1 {name=l336 lab=vss}
C {devices/pfet_lvt.sym} 1920 240 0 0 {name=Npdg2 l=20e-9 nfin=1}
C {lab_pin.sym} 1940 270 0 1 {name=l337 lab=pdg[2]}
C {lab_pin.sym} 1900 240 0 0 {name=l338 lab=dg2a}
C {lab_pin.sym} 1940 210 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1940 240 0 1 {name=l340 lab=vdd}
T {1/1 fins: 2-fin gate in about 10 ps} 1960 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1920 360 0 0 {name=Nndg2 l=20e-9 nfin=1}
C {lab_pin.sym} 1940 330 0 1 {name=l341 lab=pdg[2]}
C {lab_pin.sym} 1900 360 0 0 {name=l342 lab=dg2a}
C {lab_pin.sym} 1940 390 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1940 360 0 1 {name=l344 lab=vss}
C {devices/pfet_lvt.sym} 2140 240 0 0 {name=Npdg3a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2160 270 0 1 {name=l345 lab=dg3a}
C {lab_pin.sym} 2120 240 0 0 {name=l346 lab=r}
C {lab_pin.sym} 2160 210 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 2160 240 0 1 {name=l348 lab=vdd}
T {1/1 fins} 2180 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 2260 240 0 0 {name=Npdg3a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2280 270 0 1 {name=l349 lab=dg3a}
C {lab_pin.sym} 2240 240 0 0 {name=l350 lab=pd[2]}
C {lab_pin.sym} 2280 210 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 2280 240 0 1 {name=l352 lab=vdd}
C {devices/nfet_lvt.sym} 2140 360 0 0 {name=Nndg3a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2160 330 0 1 {name=l353 lab=dg3a}
C {lab_pin.sym} 2120 360 0 0 {name=l354 lab=r}
C {lab_pin.sym} 2160 390 0 1 {name=l355 lab=dg3a_x0}
C {lab_pin.sym} 2160 360 0 1 {name=l356 lab=vss}
C {devices/nfet_lvt.sym} 2140 450 0 0 {name=Nndg3a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2160 420 0 1 {name=l357 lab=dg3a_x0}
C {lab_pin.sym} 2120 450 0 0 {name=l358 lab=pd[2]}
C {lab_pin.sym} 2160 480 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2160 450 0 1 {name=l360 lab=vss}
C {devices/pfet_lvt.sym} 2400 240 0 0 {name=Npdg3 l=20e-9 nfin=1}
C {lab_pin.sym} 2420 270 0 1 {name=l361 lab=pdg[3]}
C {lab_pin.sym} 2380 240 0 0 {name=l362 lab=dg3a}
C {lab_pin.sym} 2420 210 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2420 240 0 1 {name=l364 lab=vdd}
T {1/1 fins: 4-fin gate in about 10 ps} 2440 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 2400 360 0 0 {name=Nndg3 l=20e-9 nfin=1}
C {lab_pin.sym} 2420 330 0 1 {name=l365 lab=pdg[3]}
C {lab_pin.sym} 2380 360 0 0 {name=l366 lab=dg3a}
C {lab_pin.sym} 2420 390 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2420 360 0 1 {name=l368 lab=vss}
C {devices/pfet_lvt.sym} 2620 240 0 0 {name=Npdg4a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2640 270 0 1 {name=l369 lab=dg4a}
C {lab_pin.sym} 2600 240 0 0 {name=l370 lab=r}
C {lab_pin.sym} 2640 210 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2640 240 0 1 {name=l372 lab=vdd}
T {1/1 fins} 2660 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 2740 240 0 0 {name=Npdg4a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2760 270 0 1 {name=l373 lab=dg4a}
C {lab_pin.sym} 2720 240 0 0 {name=l374 lab=pd[3]}
C {lab_pin.sym} 2760 210 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 2760 240 0 1 {name=l376 lab=vdd}
C {devices/nfet_lvt.sym} 2620 360 0 0 {name=Nndg4a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 2640 330 0 1 {name=l377 lab=dg4a}
C {lab_pin.sym} 2600 360 0 0 {name=l378 lab=r}
C {lab_pin.sym} 2640 390 0 1 {name=l379 lab=dg4a_x0}
C {lab_pin.sym} 2640 360 0 1 {name=l380 lab=vss}
C {devices/nfet_lvt.sym} 2620 450 0 0 {name=Nndg4a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 2640 420 0 1 {name=l381 lab=dg4a_x0}
C {lab_pin.sym} 2600 450 0 0 {name=l382 lab=pd[3]}
C {lab_pin.sym} 2640 480 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 2640 450 0 1 {name=l384 lab=vss}
C {devices/pfet_lvt.sym} 2880 240 0 0 {name=Npdg4 l=20e-9 nfin=2}
C {lab_pin.sym} 2900 270 0 1 {name=l385 lab=pdg[4]}
C {lab_pin.sym} 2860 240 0 0 {name=l386 lab=dg4a}
C {lab_pin.sym} 2900 210 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 2900 240 0 1 {name=l388 lab=vdd}
T {2/2 fins: 8-fin gate in about 10 ps} 2920 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 2880 360 0 0 {name=Nndg4 l=20e-9 nfin=2}
C {lab_pin.sym} 2900 330 0 1 {name=l389 lab=pdg[4]}
C {lab_pin.sym} 2860 360 0 0 {name=l390 lab=dg4a}
C {lab_pin.sym} 2900 390 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 2900 360 0 1 {name=l392 lab=vss}
C {devices/pfet_lvt.sym} 3100 240 0 0 {name=Npdg5a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 3120 270 0 1 {name=l393 lab=dg5a}
C {lab_pin.sym} 3080 240 0 0 {name=l394 lab=r}
C {lab_pin.sym} 3120 210 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 3120 240 0 1 {name=l396 lab=vdd}
T {1/1 fins} 3140 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 3220 240 0 0 {name=Npdg5a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 3240 270 0 1 {name=l397 lab=dg5a}
C {lab_pin.sym} 3200 240 0 0 {name=l398 lab=pd[4]}
C {lab_pin.sym} 3240 210 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 3240 240 0 1 {name=l400 lab=vdd}
C {devices/nfet_lvt.sym} 3100 360 0 0 {name=Nndg5a_0 l=20e-9 nfin=1}
C {lab_pin.sym} 3120 330 0 1 {name=l401 lab=dg5a}
C {lab_pin.sym} 3080 360 0 0 {name=l402 lab=r}
C {lab_pin.sym} 3120 390 0 1 {name=l403 lab=dg5a_x0}
C {lab_pin.sym} 3120 360 0 1 {name=l404 lab=vss}
C {devices/nfet_lvt.sym} 3100 450 0 0 {name=Nndg5a_1 l=20e-9 nfin=1}
C {lab_pin.sym} 3120 420 0 1 {name=l405 lab=dg5a_x0}
C {lab_pin.sym} 3080 450 0 0 {name=l406 lab=pd[4]}
C {lab_pin.sym} 3120 480 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 3120 450 0 1 {name=l408 lab=vss}
C {devices/pfet_lvt.sym} 3360 240 0 0 {name=Npdg5 l=20e-9 nfin=3}
C {lab_pin.sym} 3380 270 0 1 {name=l409 lab=pdg[5]}
C {lab_pin.sym} 3340 240 0 0 {name=l410 lab=dg5a}
C {lab_pin.sym} 3380 210 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 3380 240 0 1 {name=l412 lab=vdd}
T {3/3 fins: 16-fin gate in about 10 ps} 3400 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 3360 360 0 0 {name=Nndg5 l=20e-9 nfin=3}
C {lab_pin.sym} 3380 330 0 1 {name=l413 lab=pdg[5]}
C {lab_pin.sym} 3340 360 0 0 {name=l414 lab=dg5a}
C {lab_pin.sym} 3380 390 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 3380 360 0 1 {name=l416 lab=vss}
C {devices/pfet_lvt.sym} 3580 240 0 0 {name=Npdg6a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 3600 270 0 1 {name=l417 lab=dg6a}
C {lab_pin.sym} 3560 240 0 0 {name=l418 lab=r}
C {lab_pin.sym} 3600 210 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 3600 240 0 1 {name=l420 lab=vdd}
T {2/2 fins} 3620 190 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 3700 240 0 0 {name=Npdg6a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 3720 270 0 1 {name=l421 lab=dg6a}
C {lab_pin.sym} 3680 240 0 0 {name=l422 lab=pd[5]}
C {lab_pin.sym} 3720 210 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 3720 240 0 1 {name=l424 lab=vdd}
C {devices/nfet_lvt.sym} 3580 360 0 0 {name=Nndg6a_0 l=20e-9 nfin=2}
C {lab_pin.sym} 3600 330 0 1 {name=l425 lab=dg6a}
C {lab_pin.sym} 3560 360 0 0 {name=l426 lab=r}
C {lab_pin.sym} 3600 390 0 1 {name=l427 lab=dg6a_x0}
C {lab_pin.sym} 3600 360 0 1 {name=l428 lab=vss}
C {devices/nfet_lvt.sym} 3580 450 0 0 {name=Nndg6a_1 l=20e-9 nfin=2}
C {lab_pin.sym} 3600 420 0 1 {name=l429 lab=dg6a_x0}
C {lab_pin.sym} 3560 450 0 0 {name=l430 lab=pd[5]}
C {lab_pin.sym} 3600 480 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 3600 450 0 1 {name=l432 lab=vss}
C {devices/pfet_lvt.sym} 3840 240 0 0 {name=Npdg6 l=20e-9 nfin=6}
C {lab_pin.sym} 3860 270 0 1 {name=l433 lab=pdg[6]}
C {lab_pin.sym} 3820 240 0 0 {name=l434 lab=dg6a}
C {lab_pin.sym} 3860 210 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 3860 240 0 1 {name=l436 lab=vdd}
T {6/6 fins: 32-fin gate in about 10 ps} 3880 190 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 3840 360 0 0 {name=Nndg6 l=20e-9 nfin=6}
C {lab_pin.sym} 3860 330 0 1 {name=l437 lab=pdg[6]}
C {lab_pin.sym} 3820 360 0 0 {name=l438 lab=dg6a}
C {lab_pin.sym} 3860 390 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 3860 360 0 1 {name=l440 lab=vss}
C {capa.sym} -400 1400 0 0 {name=Cw_dn value=\{cwire\} m=1}
C {lab_pin.sym} -400 1370 0 0 {name=l441 lab=dn}
C {lab_pin.sym} -400 1430 0 0 {name=l442 lab=vss}
C {capa.sym} -300 1400 0 0 {name=Cw_dp value=\{cwire\} m=1}
C {lab_pin.sym} -300 1370 0 0 {name=l443 lab=dp}
C {lab_pin.sym} -300 1430 0 0 {name=l444 lab=vss}
C {capa.sym} -200 1400 0 0 {name=Cw_odtb value=\{cwire\} m=1}
C {lab_pin.sym} -200 1370 0 0 {name=l445 lab=odtb}
C {lab_pin.sym} -200 1430 0 0 {name=l446 lab=vss}
C {capa.sym} -100 1400 0 0 {name=Cw_ua_x0 value=\{cwire\} m=1}
C {lab_pin.sym} -100 1370 0 0 {name=l447 lab=ua_x0}
C {lab_pin.sym} -100 1430 0 0 {name=l448 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_ra_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l449 lab=ra_x0}
C {lab_pin.sym} 0 1430 0 0 {name=l450 lab=vss}
C {capa.sym} 100 1400 0 0 {name=Cw_r_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 100 1370 0 0 {name=l451 lab=r_x0}
C {lab_pin.sym} 100 1430 0 0 {name=l452 lab=vss}
C {capa.sym} 200 1400 0 0 {name=Cw_ua value=\{cwire\} m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l453 lab=ua}
C {lab_pin.sym} 200 1430 0 0 {name=l454 lab=vss}
C {capa.sym} 300 1400 0 0 {name=Cw_u value=\{cwire\} m=1}
C {lab_pin.sym} 300 1370 0 0 {name=l455 lab=u}
C {lab_pin.sym} 300 1430 0 0 {name=l456 lab=vss}
C {capa.sym} 400 1400 0 0 {name=Cw_ra value=\{cwire\} m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l457 lab=ra}
C {lab_pin.sym} 400 1430 0 0 {name=l458 lab=vss}
C {capa.sym} 500 1400 0 0 {name=Cw_r value=\{cwire\} m=1}
C {lab_pin.sym} 500 1370 0 0 {name=l459 lab=r}
C {lab_pin.sym} 500 1430 0 0 {name=l460 lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw_ug0a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l461 lab=ug0a_x0}
C {lab_pin.sym} 600 1430 0 0 {name=l462 lab=vss}
C {capa.sym} 700 1400 0 0 {name=Cw_ug0a value=\{cwire\} m=1}
C {lab_pin.sym} 700 1370 0 0 {name=l463 lab=ug0a}
C {lab_pin.sym} 700 1430 0 0 {name=l464 lab=vss}
C {capa.sym} 800 1400 0 0 {name=Cw_pug0 value=\{cwire\} m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l465 lab=pug[0]}
C {lab_pin.sym} 800 1430 0 0 {name=l466 lab=vss}
C {capa.sym} 900 1400 0 0 {name=Cw_ug1a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 900 1370 0 0 {name=l467 lab=ug1a_x0}
C {lab_pin.sym} 900 1430 0 0 {name=l468 lab=vss}
C {capa.sym} 1000 1400 0 0 {name=Cw_ug1a value=\{cwire\} m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l469 lab=ug1a}
C {lab_pin.sym} 1000 1430 0 0 {name=l470 lab=vss}
C {capa.sym} 1100 1400 0 0 {name=Cw_pug1 value=\{cwire\} m=1}
C {lab_pin.sym} 1100 1370 0 0 {name=l471 lab=pug[1]}
C {lab_pin.sym} 1100 1430 0 0 {name=l472 lab=vss}
C {capa.sym} 1200 1400 0 0 {name=Cw_ug2a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l473 lab=ug2a_x0}
C {lab_pin.sym} 1200 1430 0 0 {name=l474 lab=vss}
C {capa.sym} 1300 1400 0 0 {name=Cw_ug2a value=\{cwire\} m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l475 lab=ug2a}
C {lab_pin.sym} 1300 1430 0 0 {name=l476 lab=vss}
C {capa.sym} 1400 1400 0 0 {name=Cw_pug2 value=\{cwire\} m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l477 lab=pug[2]}
C {lab_pin.sym} 1400 1430 0 0 {name=l478 lab=vss}
C {capa.sym} 1500 1400 0 0 {name=Cw_ug3a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l479 lab=ug3a_x0}
C {lab_pin.sym} 1500 1430 0 0 {name=l480 lab=vss}
C {capa.sym} -400 1520 0 0 {name=Cw_ug3a value=\{cwire\} m=1}
C {lab_pin.sym} -400 1490 0 0 {name=l481 lab=ug3a}
C {lab_pin.sym} -400 1550 0 0 {name=l482 lab=vss}
C {capa.sym} -300 1520 0 0 {name=Cw_pug3 value=\{cwire\} m=1}
C {lab_pin.sym} -300 1490 0 0 {name=l483 lab=pug[3]}
C {lab_pin.sym} -300 1550 0 0 {name=l484 lab=vss}
C {capa.sym} -200 1520 0 0 {name=Cw_ug4a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} -200 1490 0 0 {name=l485 lab=ug4a_x0}
C {lab_pin.sym} -200 1550 0 0 {name=l486 lab=vss}
C {capa.sym} -100 1520 0 0 {name=Cw_ug4a value=\{cwire\} m=1}
C {lab_pin.sym} -100 1490 0 0 {name=l487 lab=ug4a}
C {lab_pin.sym} -100 1550 0 0 {name=l488 lab=vss}
C {capa.sym} 0 1520 0 0 {name=Cw_pug4 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1490 0 0 {name=l489 lab=pug[4]}
C {lab_pin.sym} 0 1550 0 0 {name=l490 lab=vss}
C {capa.sym} 100 1520 0 0 {name=Cw_ug5a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 100 1490 0 0 {name=l491 lab=ug5a_x0}
C {lab_pin.sym} 100 1550 0 0 {name=l492 lab=vss}
C {capa.sym} 200 1520 0 0 {name=Cw_ug5a value=\{cwire\} m=1}
C {lab_pin.sym} 200 1490 0 0 {name=l493 lab=ug5a}
C {lab_pin.sym} 200 1550 0 0 {name=l494 lab=vss}
C {capa.sym} 300 1520 0 0 {name=Cw_pug5 value=\{cwire\} m=1}
C {lab_pin.sym} 300 1490 0 0 {name=l495 lab=pug[5]}
C {lab_pin.sym} 300 1550 0 0 {name=l496 lab=vss}
C {capa.sym} 400 1520 0 0 {name=Cw_ug6a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 400 1490 0 0 {name=l497 lab=ug6a_x0}
C {lab_pin.sym} 400 1550 0 0 {name=l498 lab=vss}
C {capa.sym} 500 1520 0 0 {name=Cw_ug6a value=\{cwire\} m=1}
C {lab_pin.sym} 500 1490 0 0 {name=l499 lab=ug6a}
C {lab_pin.sym} 500 1550 0 0 {name=l500 lab=vss}
C {capa.sym} 600 1520 0 0 {name=Cw_pug6 value=\{cwire\} m=1}
C {lab_pin.sym} 600 1490 0 0 {name=l501 lab=pug[6]}
C {lab_pin.sym} 600 1550 0 0 {name=l502 lab=vss}
C {capa.sym} 700 1520 0 0 {name=Cw_ug7a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 700 1490 0 0 {name=l503 lab=ug7a_x0}
C {lab_pin.sym} 700 1550 0 0 {name=l504 lab=vss}
C {capa.sym} 800 1520 0 0 {name=Cw_ug7a value=\{cwire\} m=1}
C {lab_pin.sym} 800 1490 0 0 {name=l505 lab=ug7a}
C {lab_pin.sym} 800 1550 0 0 {name=l506 lab=vss}
C {capa.sym} 900 1520 0 0 {name=Cw_pug7 value=\{cwire\} m=1}
C {lab_pin.sym} 900 1490 0 0 {name=l507 lab=pug[7]}
C {lab_pin.sym} 900 1550 0 0 {name=l508 lab=vss}
C {capa.sym} 1000 1520 0 0 {name=Cw_dg0a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 1000 1490 0 0 {name=l509 lab=dg0a_x0}
C {lab_pin.sym} 1000 1550 0 0 {name=l510 lab=vss}
C {capa.sym} 1100 1520 0 0 {name=Cw_dg0a value=\{cwire\} m=1}
C {lab_pin.sym} 1100 1490 0 0 {name=l511 lab=dg0a}
C {lab_pin.sym} 1100 1550 0 0 {name=l512 lab=vss}
C {capa.sym} 1200 1520 0 0 {name=Cw_pdg0 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 1490 0 0 {name=l513 lab=pdg[0]}
C {lab_pin.sym} 1200 1550 0 0 {name=l514 lab=vss}
C {capa.sym} 1300 1520 0 0 {name=Cw_dg1a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 1300 1490 0 0 {name=l515 lab=dg1a_x0}
C {lab_pin.sym} 1300 1550 0 0 {name=l516 lab=vss}
C {capa.sym} 1400 1520 0 0 {name=Cw_dg1a value=\{cwire\} m=1}
C {lab_pin.sym} 1400 1490 0 0 {name=l517 lab=dg1a}
C {lab_pin.sym} 1400 1550 0 0 {name=l518 lab=vss}
C {capa.sym} 1500 1520 0 0 {name=Cw_pdg1 value=\{cwire\} m=1}
C {lab_pin.sym} 1500 1490 0 0 {name=l519 lab=pdg[1]}
C {lab_pin.sym} 1500 1550 0 0 {name=l520 lab=vss}
C {capa.sym} -400 1640 0 0 {name=Cw_dg2a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} -400 1610 0 0 {name=l521 lab=dg2a_x0}
C {lab_pin.sym} -400 1670 0 0 {name=l522 lab=vss}
C {capa.sym} -300 1640 0 0 {name=Cw_dg2a value=\{cwire\} m=1}
C {lab_pin.sym} -300 1610 0 0 {name=l523 lab=dg2a}
C {lab_pin.sym} -300 1670 0 0 {name=l524 lab=vss}
C {capa.sym} -200 1640 0 0 {name=Cw_pdg2 value=\{cwire\} m=1}
C {lab_pin.sym} -200 1610 0 0 {name=l525 lab=pdg[2]}
C {lab_pin.sym} -200 1670 0 0 {name=l526 lab=vss}
C {capa.sym} -100 1640 0 0 {name=Cw_dg3a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} -100 1610 0 0 {name=l527 lab=dg3a_x0}
C {lab_pin.sym} -100 1670 0 0 {name=l528 lab=vss}
C {capa.sym} 0 1640 0 0 {name=Cw_dg3a value=\{cwire\} m=1}
C {lab_pin.sym} 0 1610 0 0 {name=l529 lab=dg3a}
C {lab_pin.sym} 0 1670 0 0 {name=l530 lab=vss}
C {capa.sym} 100 1640 0 0 {name=Cw_pdg3 value=\{cwire\} m=1}
C {lab_pin.sym} 100 1610 0 0 {name=l531 lab=pdg[3]}
C {lab_pin.sym} 100 1670 0 0 {name=l532 lab=vss}
C {capa.sym} 200 1640 0 0 {name=Cw_dg4a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 200 1610 0 0 {name=l533 lab=dg4a_x0}
C {lab_pin.sym} 200 1670 0 0 {name=l534 lab=vss}
C {capa.sym} 300 1640 0 0 {name=Cw_dg4a value=\{cwire\} m=1}
C {lab_pin.sym} 300 1610 0 0 {name=l535 lab=dg4a}
C {lab_pin.sym} 300 1670 0 0 {name=l536 lab=vss}
C {capa.sym} 400 1640 0 0 {name=Cw_pdg4 value=\{cwire\} m=1}
C {lab_pin.sym} 400 1610 0 0 {name=l537 lab=pdg[4]}
C {lab_pin.sym} 400 1670 0 0 {name=l538 lab=vss}
C {capa.sym} 500 1640 0 0 {name=Cw_dg5a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 500 1610 0 0 {name=l539 lab=dg5a_x0}
C {lab_pin.sym} 500 1670 0 0 {name=l540 lab=vss}
C {capa.sym} 600 1640 0 0 {name=Cw_dg5a value=\{cwire\} m=1}
C {lab_pin.sym} 600 1610 0 0 {name=l541 lab=dg5a}
C {lab_pin.sym} 600 1670 0 0 {name=l542 lab=vss}
C {capa.sym} 700 1640 0 0 {name=Cw_pdg5 value=\{cwire\} m=1}
C {lab_pin.sym} 700 1610 0 0 {name=l543 lab=pdg[5]}
C {lab_pin.sym} 700 1670 0 0 {name=l544 lab=vss}
C {capa.sym} 800 1640 0 0 {name=Cw_dg6a_x0 value=\{cwire\} m=1}
C {lab_pin.sym} 800 1610 0 0 {name=l545 lab=dg6a_x0}
C {lab_pin.sym} 800 1670 0 0 {name=l546 lab=vss}
C {capa.sym} 900 1640 0 0 {name=Cw_dg6a value=\{cwire\} m=1}
C {lab_pin.sym} 900 1610 0 0 {name=l547 lab=dg6a}
C {lab_pin.sym} 900 1670 0 0 {name=l548 lab=vss}
C {capa.sym} 1000 1640 0 0 {name=Cw_pdg6 value=\{cwire\} m=1}
C {lab_pin.sym} 1000 1610 0 0 {name=l549 lab=pdg[6]}
C {lab_pin.sym} 1000 1670 0 0 {name=l550 lab=vss}
T {wire loads} -400 1300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -450 0 0 {name=p551 lab=din}
C {ipin.sym} -400 -420 0 0 {name=p552 lab=oe}
C {ipin.sym} -400 -390 0 0 {name=p553 lab=odt}
C {ipin.sym} -400 -360 0 0 {name=p554 lab=pu[6:0]}
C {ipin.sym} -400 -330 0 0 {name=p555 lab=pd[5:0]}
C {opin.sym} -400 -300 0 0 {name=p556 lab=pug[7:0]}
C {opin.sym} -400 -270 0 0 {name=p557 lab=pdg[6:0]}
C {iopin.sym} -400 -240 0 0 {name=p558 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p559 lab=vss}
