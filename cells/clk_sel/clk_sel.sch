v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_sel.sch : strobe, inverted strobe or calibration clock} -400 -560 0 0 0.4 0.4 {}
T {Two transmission-gate levels: inv swaps in and inb, cal takes ck_cal instead. Each path passes} -400 -520 0 0 0.2 0.2 {}
T {one gate or splitter ahead of the cal level and one inverter after it, so the delays match.} -400 -500 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Np1 l=20e-9 nfin=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=invb}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=inv}
T {1 fin: static} 40 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 -160 0 0 {name=Nn1 l=20e-9 nfin=1}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=invb}
C {lab_pin.sym} 20 -160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -160 0 0 {name=l8 lab=inv}
T {1 fin: static} 40 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 -300 0 0 {name=Np2 l=20e-9 nfin=1}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=calb}
C {lab_pin.sym} 380 -300 0 0 {name=l12 lab=cal}
T {1 fin: static} 440 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 -160 0 0 {name=Nn2 l=20e-9 nfin=1}
C {lab_pin.sym} 420 -190 0 1 {name=l13 lab=calb}
C {lab_pin.sym} 420 -160 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 -160 0 0 {name=l16 lab=cal}
T {1 fin: static} 440 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 0 60 0 0 {name=Np3 l=20e-9 nfin=3}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=ck_c}
C {lab_pin.sym} -20 60 0 0 {name=l20 lab=ck_cal}
T {3 fins: matches the gate in Nn4/Np4} 40 0 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 200 0 0 {name=Nn3 l=20e-9 nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=ck_c}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=ck_cal}
T {2 fins} 40 140 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 60 0 0 {name=Nn4 l=20e-9 nfin=2}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=ck_t}
C {lab_pin.sym} 420 60 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l27 lab=ck_cal}
C {lab_pin.sym} 380 60 0 0 {name=l28 lab=vdd}
T {always on, delay of one inverter} 440 0 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 210 0 0 {name=Np4 l=20e-9 nfin=2}
C {lab_pin.sym} 420 180 0 1 {name=l29 lab=ck_cal}
C {lab_pin.sym} 420 210 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 420 240 0 1 {name=l31 lab=ck_t}
C {lab_pin.sym} 380 210 0 0 {name=l32 lab=vss}
C {devices/nfet_lvt.sym} 900 -300 0 0 {name=Nn5 l=20e-9 nfin=2}
C {lab_pin.sym} 920 -330 0 1 {name=l33 lab=u}
C {lab_pin.sym} 920 -300 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 -270 0 1 {name=l35 lab=inb}
C {lab_pin.sym} 880 -300 0 0 {name=l36 lab=invb}
T {2 fins: strobe passes two gates in series} 940 -360 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 900 -150 0 0 {name=Np5 l=20e-9 nfin=2}
C {lab_pin.sym} 920 -180 0 1 {name=l37 lab=inb}
C {lab_pin.sym} 920 -150 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 -120 0 1 {name=l39 lab=u}
C {lab_pin.sym} 880 -150 0 0 {name=l40 lab=inv}
C {devices/nfet_lvt.sym} 1300 -300 0 0 {name=Nn6 l=20e-9 nfin=2}
C {lab_pin.sym} 1320 -330 0 1 {name=l41 lab=u}
C {lab_pin.sym} 1320 -300 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1320 -270 0 1 {name=l43 lab=in}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=inv}
T {inv high: u takes in} 1340 -360 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1300 -150 0 0 {name=Np6 l=20e-9 nfin=2}
C {lab_pin.sym} 1320 -180 0 1 {name=l45 lab=in}
C {lab_pin.sym} 1320 -150 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l47 lab=u}
C {lab_pin.sym} 1280 -150 0 0 {name=l48 lab=invb}
C {devices/nfet_lvt.sym} 900 60 0 0 {name=Nn7 l=20e-9 nfin=2}
C {lab_pin.sym} 920 30 0 1 {name=l49 lab=ub}
C {lab_pin.sym} 920 60 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l51 lab=in}
C {lab_pin.sym} 880 60 0 0 {name=l52 lab=invb}
T {copy of Nn5/Np5} 940 0 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 900 210 0 0 {name=Np7 l=20e-9 nfin=2}
C {lab_pin.sym} 920 180 0 1 {name=l53 lab=in}
C {lab_pin.sym} 920 210 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 240 0 1 {name=l55 lab=ub}
C {lab_pin.sym} 880 210 0 0 {name=l56 lab=inv}
C {devices/nfet_lvt.sym} 1300 60 0 0 {name=Nn8 l=20e-9 nfin=2}
C {lab_pin.sym} 1320 30 0 1 {name=l57 lab=ub}
C {lab_pin.sym} 1320 60 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1320 90 0 1 {name=l59 lab=inb}
C {lab_pin.sym} 1280 60 0 0 {name=l60 lab=inv}
T {copy of Nn6/Np6} 1340 0 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1300 210 0 0 {name=Np8 l=20e-9 nfin=2}
C {lab_pin.sym} 1320 180 0 1 {name=l61 lab=inb}
C {lab_pin.sym} 1320 210 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1320 240 0 1 {name=l63 lab=ub}
C {lab_pin.sym} 1280 210 0 0 {name=l64 lab=invb}
C {devices/nfet_lvt.sym} 1800 -300 0 0 {name=Nn9 l=20e-9 nfin=2}
C {lab_pin.sym} 1820 -330 0 1 {name=l65 lab=x}
C {lab_pin.sym} 1820 -300 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1820 -270 0 1 {name=l67 lab=u}
C {lab_pin.sym} 1780 -300 0 0 {name=l68 lab=pass}
T {2 fins} 1840 -360 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1800 -150 0 0 {name=Np9 l=20e-9 nfin=2}
C {lab_pin.sym} 1820 -180 0 1 {name=l69 lab=u}
C {lab_pin.sym} 1820 -150 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1820 -120 0 1 {name=l71 lab=x}
C {lab_pin.sym} 1780 -150 0 0 {name=l72 lab=pass_b}
C {devices/nfet_lvt.sym} 2200 -300 0 0 {name=Nn10 l=20e-9 nfin=2}
C {lab_pin.sym} 2220 -330 0 1 {name=l73 lab=x}
C {lab_pin.sym} 2220 -300 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2220 -270 0 1 {name=l75 lab=ck_c}
C {lab_pin.sym} 2180 -300 0 0 {name=l76 lab=cal}
T {cal high: x takes ck_c} 2240 -360 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2200 -150 0 0 {name=Np10 l=20e-9 nfin=2}
C {lab_pin.sym} 2220 -180 0 1 {name=l77 lab=ck_c}
C {lab_pin.sym} 2220 -150 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2220 -120 0 1 {name=l79 lab=x}
C {lab_pin.sym} 2180 -150 0 0 {name=l80 lab=calb}
C {devices/nfet_lvt.sym} 1800 60 0 0 {name=Nn11 l=20e-9 nfin=2}
C {lab_pin.sym} 1820 30 0 1 {name=l81 lab=y}
C {lab_pin.sym} 1820 60 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1820 90 0 1 {name=l83 lab=ub}
C {lab_pin.sym} 1780 60 0 0 {name=l84 lab=pass}
T {copy of Nn9/Np9} 1840 0 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1800 210 0 0 {name=Np11 l=20e-9 nfin=2}
C {lab_pin.sym} 1820 180 0 1 {name=l85 lab=ub}
C {lab_pin.sym} 1820 210 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 240 0 1 {name=l87 lab=y}
C {lab_pin.sym} 1780 210 0 0 {name=l88 lab=pass_b}
C {devices/nfet_lvt.sym} 2200 60 0 0 {name=Nn12 l=20e-9 nfin=2}
C {lab_pin.sym} 2220 30 0 1 {name=l89 lab=y}
C {lab_pin.sym} 2220 60 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2220 90 0 1 {name=l91 lab=ck_t}
C {lab_pin.sym} 2180 60 0 0 {name=l92 lab=cal}
T {copy of Nn10/Np10} 2240 0 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2200 210 0 0 {name=Np12 l=20e-9 nfin=2}
C {lab_pin.sym} 2220 180 0 1 {name=l93 lab=ck_t}
C {lab_pin.sym} 2220 210 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2220 240 0 1 {name=l95 lab=y}
C {lab_pin.sym} 2180 210 0 0 {name=l96 lab=calb}
C {devices/pfet_lvt.sym} 2700 -300 0 0 {name=Np13 l=20e-9 nfin=3}
C {lab_pin.sym} 2720 -330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2720 -300 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2720 -270 0 1 {name=l99 lab=out}
C {lab_pin.sym} 2680 -300 0 0 {name=l100 lab=x}
T {3 fins: same drive as a dly_stage inverter} 2740 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2700 -160 0 0 {name=Nn13 l=20e-9 nfin=2}
C {lab_pin.sym} 2720 -190 0 1 {name=l101 lab=out}
C {lab_pin.sym} 2720 -160 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2720 -130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2680 -160 0 0 {name=l104 lab=x}
T {2 fins} 2740 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 3100 -300 0 0 {name=Np14 l=20e-9 nfin=3}
C {lab_pin.sym} 3120 -330 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3120 -300 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3120 -270 0 1 {name=l107 lab=outb}
C {lab_pin.sym} 3080 -300 0 0 {name=l108 lab=y}
T {copy of Np13} 3140 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 3100 -160 0 0 {name=Nn14 l=20e-9 nfin=2}
C {lab_pin.sym} 3120 -190 0 1 {name=l109 lab=outb}
C {lab_pin.sym} 3120 -160 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3120 -130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3080 -160 0 0 {name=l112 lab=y}
T {copy of Nn13} 3140 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2700 60 0 0 {name=Np15 l=20e-9 nfin=1}
C {lab_pin.sym} 2720 30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2720 60 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2720 90 0 1 {name=l115 lab=out}
C {lab_pin.sym} 2680 60 0 0 {name=l116 lab=outb}
T {1 fin keeper: aligns out and outb} 2740 0 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2700 200 0 0 {name=Nn15 l=20e-9 nfin=1}
C {lab_pin.sym} 2720 170 0 1 {name=l117 lab=out}
C {lab_pin.sym} 2720 200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2720 230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2680 200 0 0 {name=l120 lab=outb}
T {1 fin keeper} 2740 140 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 3100 60 0 0 {name=Np16 l=20e-9 nfin=1}
C {lab_pin.sym} 3120 30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3120 60 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3120 90 0 1 {name=l123 lab=outb}
C {lab_pin.sym} 3080 60 0 0 {name=l124 lab=out}
T {copy of Np15} 3140 0 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 3100 200 0 0 {name=Nn16 l=20e-9 nfin=1}
C {lab_pin.sym} 3120 170 0 1 {name=l125 lab=outb}
C {lab_pin.sym} 3120 200 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3120 230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3080 200 0 0 {name=l128 lab=out}
T {copy of Nn15} 3140 140 0 0 0.18 0.18 {}
C {capa.sym} 1800 420 0 0 {name=Cw_invb value=\{cwire\} m=1}
C {lab_pin.sym} 1800 390 0 0 {name=l129 lab=invb}
C {lab_pin.sym} 1800 450 0 0 {name=l130 lab=vss}
C {capa.sym} 1940 420 0 0 {name=Cw_calb value=\{cwire\} m=1}
C {lab_pin.sym} 1940 390 0 0 {name=l131 lab=calb}
C {lab_pin.sym} 1940 450 0 0 {name=l132 lab=vss}
C {capa.sym} 2080 420 0 0 {name=Cw_ck_c value=\{cwire\} m=1}
C {lab_pin.sym} 2080 390 0 0 {name=l133 lab=ck_c}
C {lab_pin.sym} 2080 450 0 0 {name=l134 lab=vss}
C {capa.sym} 2220 420 0 0 {name=Cw_ck_t value=\{cwire\} m=1}
C {lab_pin.sym} 2220 390 0 0 {name=l135 lab=ck_t}
C {lab_pin.sym} 2220 450 0 0 {name=l136 lab=vss}
C {capa.sym} 2360 420 0 0 {name=Cw_u value=\{cwire\} m=1}
C {lab_pin.sym} 2360 390 0 0 {name=l137 lab=u}
C {lab_pin.sym} 2360 450 0 0 {name=l138 lab=vss}
C {capa.sym} 2500 420 0 0 {name=Cw_ub value=\{cwire\} m=1}
C {lab_pin.sym} 2500 390 0 0 {name=l139 lab=ub}
C {lab_pin.sym} 2500 450 0 0 {name=l140 lab=vss}
C {capa.sym} 2640 420 0 0 {name=Cw_x value=\{cwire\} m=1}
C {lab_pin.sym} 2640 390 0 0 {name=l141 lab=x}
C {lab_pin.sym} 2640 450 0 0 {name=l142 lab=vss}
C {capa.sym} 2780 420 0 0 {name=Cw_y value=\{cwire\} m=1}
C {lab_pin.sym} 2780 390 0 0 {name=l143 lab=y}
C {lab_pin.sym} 2780 450 0 0 {name=l144 lab=vss}
C {capa.sym} 2920 420 0 0 {name=Cw_out value=\{cwire\} m=1}
C {lab_pin.sym} 2920 390 0 0 {name=l145 lab=out}
C {lab_pin.sym} 2920 450 0 0 {name=l146 lab=vss}
C {capa.sym} 3060 420 0 0 {name=Cw_outb value=\{cwire\} m=1}
C {lab_pin.sym} 3060 390 0 0 {name=l147 lab=outb}
C {lab_pin.sym} 3060 450 0 0 {name=l148 lab=vss}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=in}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=inb}
C {ipin.sym} -380 -420 0 0 {name=p3 lab=ck_cal}
C {ipin.sym} -380 -390 0 0 {name=p4 lab=cal}
C {ipin.sym} -380 -360 0 0 {name=p5 lab=inv}
C {ipin.sym} -380 -210 0 0 {name=p10 lab=gate}
C {opin.sym} -380 -330 0 0 {name=p6 lab=out}
C {opin.sym} -380 -300 0 0 {name=p7 lab=outb}
C {iopin.sym} -380 -270 0 0 {name=p8 lab=vdd}
C {iopin.sym} -380 -240 0 0 {name=p9 lab=vss}
T {Gate: while gate is low and cal is low, x and y hold invb and inv, the levels that a strobe} -400 -600 0 0 0.2 0.2 {}
T {resting in its preamble (dqs_t low) gives, so opening the gate on a driven preamble makes no edge.} -400 -580 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 600 0 0 {name=Np19 l=20e-9 nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l203 lab=pass_b}
C {lab_pin.sym} -20 600 0 0 {name=l204 lab=gate}
T {1 fin: static select} 40 540 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 0 740 0 0 {name=Np20 l=20e-9 nfin=1}
C {lab_pin.sym} 20 710 0 1 {name=l205 lab=pass_b}
C {lab_pin.sym} 20 740 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 20 770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} -20 740 0 0 {name=l208 lab=calb}
T {1 fin} 40 680 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 880 0 0 {name=Nn19 l=20e-9 nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l209 lab=pass_b}
C {lab_pin.sym} 20 880 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 20 910 0 1 {name=l211 lab=pass_mid}
C {lab_pin.sym} -20 880 0 0 {name=l212 lab=gate}
T {1 fin: NAND of gate and calb} 40 820 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 1020 0 0 {name=Nn20 l=20e-9 nfin=1}
C {lab_pin.sym} 20 990 0 1 {name=l213 lab=pass_mid}
C {lab_pin.sym} 20 1020 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=l215 lab=vss}
C {lab_pin.sym} -20 1020 0 0 {name=l216 lab=calb}
T {1 fin} 40 960 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 600 0 0 {name=Np21 l=20e-9 nfin=1}
C {lab_pin.sym} 420 570 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l219 lab=pass}
C {lab_pin.sym} 380 600 0 0 {name=l220 lab=pass_b}
T {1 fin: static} 440 540 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 740 0 0 {name=Nn21 l=20e-9 nfin=1}
C {lab_pin.sym} 420 710 0 1 {name=l221 lab=pass}
C {lab_pin.sym} 420 740 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 420 770 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 380 740 0 0 {name=l224 lab=pass_b}
T {1 fin: static} 440 680 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 800 600 0 0 {name=Np22 l=20e-9 nfin=1}
C {lab_pin.sym} 820 570 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l227 lab=hold_mid}
C {lab_pin.sym} 780 600 0 0 {name=l228 lab=gate}
T {1 fin: NOR of gate and cal} 840 540 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 800 740 0 0 {name=Np23 l=20e-9 nfin=1}
C {lab_pin.sym} 820 710 0 1 {name=l229 lab=hold_mid}
C {lab_pin.sym} 820 740 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 820 770 0 1 {name=l231 lab=hold}
C {lab_pin.sym} 780 740 0 0 {name=l232 lab=cal}
T {1 fin} 840 680 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 800 880 0 0 {name=Nn22 l=20e-9 nfin=1}
C {lab_pin.sym} 820 850 0 1 {name=l233 lab=hold}
C {lab_pin.sym} 820 880 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 820 910 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 780 880 0 0 {name=l236 lab=gate}
T {1 fin} 840 820 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 800 1020 0 0 {name=Nn23 l=20e-9 nfin=1}
C {lab_pin.sym} 820 990 0 1 {name=l237 lab=hold}
C {lab_pin.sym} 820 1020 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 820 1050 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 780 1020 0 0 {name=l240 lab=cal}
T {1 fin} 840 960 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1200 600 0 0 {name=Np24 l=20e-9 nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l243 lab=hold_b}
C {lab_pin.sym} 1180 600 0 0 {name=l244 lab=hold}
T {1 fin: static} 1240 540 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1200 740 0 0 {name=Nn24 l=20e-9 nfin=1}
C {lab_pin.sym} 1220 710 0 1 {name=l245 lab=hold_b}
C {lab_pin.sym} 1220 740 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1220 770 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1180 740 0 0 {name=l248 lab=hold}
T {1 fin: static} 1240 680 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1800 600 0 0 {name=Nn25 l=20e-9 nfin=1}
C {lab_pin.sym} 1820 570 0 1 {name=l249 lab=x}
C {lab_pin.sym} 1820 600 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1820 630 0 1 {name=l251 lab=invb}
C {lab_pin.sym} 1780 600 0 0 {name=l252 lab=hold}
T {1 fin: holds x, the same on y} 1840 540 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1800 740 0 0 {name=Np25 l=20e-9 nfin=1}
C {lab_pin.sym} 1820 710 0 1 {name=l253 lab=invb}
C {lab_pin.sym} 1820 740 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 1820 770 0 1 {name=l255 lab=x}
C {lab_pin.sym} 1780 740 0 0 {name=l256 lab=hold_b}
T {1 fin} 1840 680 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2200 600 0 0 {name=Nn26 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 570 0 1 {name=l257 lab=y}
C {lab_pin.sym} 2220 600 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2220 630 0 1 {name=l259 lab=inv}
C {lab_pin.sym} 2180 600 0 0 {name=l260 lab=hold}
T {copy of Nn25} 2240 540 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2200 740 0 0 {name=Np26 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 710 0 1 {name=l261 lab=inv}
C {lab_pin.sym} 2220 740 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 2220 770 0 1 {name=l263 lab=y}
C {lab_pin.sym} 2180 740 0 0 {name=l264 lab=hold_b}
T {copy of Np25} 2240 680 0 0 0.18 0.18 {}
C {capa.sym} 3200 420 0 0 {name=Cw_pass value=\{cwire\} m=1}
C {lab_pin.sym} 3200 390 0 0 {name=l265 lab=pass}
C {lab_pin.sym} 3200 450 0 0 {name=l266 lab=vss}
C {capa.sym} 3340 420 0 0 {name=Cw_pass_b value=\{cwire\} m=1}
C {lab_pin.sym} 3340 390 0 0 {name=l267 lab=pass_b}
C {lab_pin.sym} 3340 450 0 0 {name=l268 lab=vss}
C {capa.sym} 3480 420 0 0 {name=Cw_pass_mid value=\{cwire\} m=1}
C {lab_pin.sym} 3480 390 0 0 {name=l269 lab=pass_mid}
C {lab_pin.sym} 3480 450 0 0 {name=l270 lab=vss}
C {capa.sym} 3620 420 0 0 {name=Cw_hold value=\{cwire\} m=1}
C {lab_pin.sym} 3620 390 0 0 {name=l271 lab=hold}
C {lab_pin.sym} 3620 450 0 0 {name=l272 lab=vss}
C {capa.sym} 3760 420 0 0 {name=Cw_hold_b value=\{cwire\} m=1}
C {lab_pin.sym} 3760 390 0 0 {name=l273 lab=hold_b}
C {lab_pin.sym} 3760 450 0 0 {name=l274 lab=vss}
C {capa.sym} 3900 420 0 0 {name=Cw_hold_mid value=\{cwire\} m=1}
C {lab_pin.sym} 3900 390 0 0 {name=l275 lab=hold_mid}
C {lab_pin.sym} 3900 450 0 0 {name=l276 lab=vss}
