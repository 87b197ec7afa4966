v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_buf.sch : strobe comparator output to CMOS} -400 -560 0 0 0.4 0.4 {}
T {Two mirrored PMOS-input stages (the input sits near 0.1 V), two NMOS-input stages comparing a and b,} -400 -520 0 0 0.2 0.2 {}
T {then inverters with cross-coupled keepers. The whole cell is symmetric, so out rises and outb rises} -400 -500 0 0 0.2 0.2 {}
T {with the same delay, and the static decision sits at a = b whatever the common mode.} -400 -480 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=NpA0 l=20e-9 nfin=4}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ta}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=vss}
T {4 fins: tail, gate at vss} 40 -360 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 0 -140 0 0 {name=NpA1 l=20e-9 nfin=4}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=ta}
C {lab_pin.sym} 20 -140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=xa}
C {lab_pin.sym} -20 -140 0 0 {name=l8 lab=inp}
T {4 fins: input pair} 40 -200 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 -140 0 0 {name=NpA2 l=20e-9 nfin=4}
C {lab_pin.sym} 420 -170 0 1 {name=l9 lab=ta}
C {lab_pin.sym} 420 -140 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -110 0 1 {name=l11 lab=a}
C {lab_pin.sym} 380 -140 0 0 {name=l12 lab=inn}
T {matches NpA1} 440 -200 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 20 0 0 {name=NnA1 l=20e-9 nfin=2}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 20 20 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 20 0 0 {name=l16 lab=xa}
T {2 fins: a rests near 0.45 V} 40 -40 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 20 0 0 {name=NnA2 l=20e-9 nfin=2}
C {lab_pin.sym} 420 -10 0 1 {name=l17 lab=a}
C {lab_pin.sym} 420 20 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 380 20 0 0 {name=l20 lab=xa}
T {mirror of NnA1} 440 -40 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 900 -300 0 0 {name=NpB0 l=20e-9 nfin=4}
C {lab_pin.sym} 920 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 880 -300 0 0 {name=l24 lab=vss}
T {copy of NpA0} 940 -360 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 900 -140 0 0 {name=NpB1 l=20e-9 nfin=4}
C {lab_pin.sym} 920 -170 0 1 {name=l25 lab=tb}
C {lab_pin.sym} 920 -140 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -110 0 1 {name=l27 lab=xb}
C {lab_pin.sym} 880 -140 0 0 {name=l28 lab=inn}
T {copy of NpA1, inputs swapped} 940 -200 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1300 -140 0 0 {name=NpB2 l=20e-9 nfin=4}
C {lab_pin.sym} 1320 -170 0 1 {name=l29 lab=tb}
C {lab_pin.sym} 1320 -140 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1320 -110 0 1 {name=l31 lab=b}
C {lab_pin.sym} 1280 -140 0 0 {name=l32 lab=inp}
T {copy of NpA2} 1340 -200 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 900 20 0 0 {name=NnB1 l=20e-9 nfin=2}
C {lab_pin.sym} 920 -10 0 1 {name=l33 lab=xb}
C {lab_pin.sym} 920 20 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 50 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 880 20 0 0 {name=l36 lab=xb}
T {copy of NnA1} 940 -40 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1300 20 0 0 {name=NnB2 l=20e-9 nfin=2}
C {lab_pin.sym} 1320 -10 0 1 {name=l37 lab=b}
C {lab_pin.sym} 1320 20 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 20 0 0 {name=l40 lab=xb}
T {copy of NnA2} 1340 -40 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 0 300 0 0 {name=NpC1 l=20e-9 nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l43 lab=yc}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=yc}
T {2 fins: mirror load} 40 240 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 300 0 0 {name=NpC2 l=20e-9 nfin=2}
C {lab_pin.sym} 420 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l47 lab=c}
C {lab_pin.sym} 380 300 0 0 {name=l48 lab=yc}
T {mirror of NpC1} 440 240 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 460 0 0 {name=NnC1 l=20e-9 nfin=4}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=yc}
C {lab_pin.sym} 20 460 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=tc}
C {lab_pin.sym} -20 460 0 0 {name=l52 lab=a}
T {4 fins: NMOS pair suits 0.45 V} 40 400 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 460 0 0 {name=NnC2 l=20e-9 nfin=4}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=c}
C {lab_pin.sym} 420 460 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 420 490 0 1 {name=l55 lab=tc}
C {lab_pin.sym} 380 460 0 0 {name=l56 lab=b}
T {matches NnC1} 440 400 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 620 0 0 {name=NnC0 l=20e-9 nfin=4}
C {lab_pin.sym} 20 590 0 1 {name=l57 lab=tc}
C {lab_pin.sym} 20 620 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l60 lab=vdd}
T {4 fins: tail, gate at vdd} 40 560 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 900 300 0 0 {name=NpD1 l=20e-9 nfin=2}
C {lab_pin.sym} 920 270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l63 lab=yd}
C {lab_pin.sym} 880 300 0 0 {name=l64 lab=yd}
T {copy of NpC1} 940 240 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1300 300 0 0 {name=NpD2 l=20e-9 nfin=2}
C {lab_pin.sym} 1320 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 330 0 1 {name=l67 lab=cb}
C {lab_pin.sym} 1280 300 0 0 {name=l68 lab=yd}
T {copy of NpC2} 1340 240 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 900 460 0 0 {name=NnD1 l=20e-9 nfin=4}
C {lab_pin.sym} 920 430 0 1 {name=l69 lab=yd}
C {lab_pin.sym} 920 460 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 920 490 0 1 {name=l71 lab=td}
C {lab_pin.sym} 880 460 0 0 {name=l72 lab=b}
T {copy of NnC1, inputs swapped} 940 400 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1300 460 0 0 {name=NnD2 l=20e-9 nfin=4}
C {lab_pin.sym} 1320 430 0 1 {name=l73 lab=cb}
C {lab_pin.sym} 1320 460 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1320 490 0 1 {name=l75 lab=td}
C {lab_pin.sym} 1280 460 0 0 {name=l76 lab=a}
T {copy of NnC2} 1340 400 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 900 620 0 0 {name=NnD0 l=20e-9 nfin=4}
C {lab_pin.sym} 920 590 0 1 {name=l77 lab=td}
C {lab_pin.sym} 920 620 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 650 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 880 620 0 0 {name=l80 lab=vdd}
T {copy of NnC0} 940 560 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1900 -300 0 0 {name=Np3 l=20e-9 nfin=3}
C {lab_pin.sym} 1920 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1920 -270 0 1 {name=l83 lab=m}
C {lab_pin.sym} 1880 -300 0 0 {name=l84 lab=c}
T {3 fins} 1940 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1900 -160 0 0 {name=Nn3 l=20e-9 nfin=2}
C {lab_pin.sym} 1920 -190 0 1 {name=l85 lab=m}
C {lab_pin.sym} 1920 -160 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1920 -130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1880 -160 0 0 {name=l88 lab=c}
T {2 fins} 1940 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2300 -300 0 0 {name=Np4 l=20e-9 nfin=3}
C {lab_pin.sym} 2320 -330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2320 -300 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2320 -270 0 1 {name=l91 lab=mb}
C {lab_pin.sym} 2280 -300 0 0 {name=l92 lab=cb}
T {copy of Np3} 2340 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2300 -160 0 0 {name=Nn4 l=20e-9 nfin=2}
C {lab_pin.sym} 2320 -190 0 1 {name=l93 lab=mb}
C {lab_pin.sym} 2320 -160 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2320 -130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2280 -160 0 0 {name=l96 lab=cb}
T {copy of Nn3} 2340 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1900 0 0 0 {name=Np5 l=20e-9 nfin=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l99 lab=m}
C {lab_pin.sym} 1880 0 0 0 {name=l100 lab=mb}
T {1 fin keeper: sets the common mode, hysteresis under 1 mV at the input} 1940 -60 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1900 140 0 0 {name=Nn5 l=20e-9 nfin=1}
C {lab_pin.sym} 1920 110 0 1 {name=l101 lab=m}
C {lab_pin.sym} 1920 140 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1920 170 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1880 140 0 0 {name=l104 lab=mb}
T {1 fin keeper} 1940 80 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2300 0 0 0 {name=Np6 l=20e-9 nfin=1}
C {lab_pin.sym} 2320 -30 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l107 lab=mb}
C {lab_pin.sym} 2280 0 0 0 {name=l108 lab=m}
T {copy of Np5} 2340 -60 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2300 140 0 0 {name=Nn6 l=20e-9 nfin=1}
C {lab_pin.sym} 2320 110 0 1 {name=l109 lab=mb}
C {lab_pin.sym} 2320 140 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2320 170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2280 140 0 0 {name=l112 lab=m}
T {copy of Nn5} 2340 80 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2800 -300 0 0 {name=Np7 l=20e-9 nfin=4}
C {lab_pin.sym} 2820 -330 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2820 -300 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l115 lab=out}
C {lab_pin.sym} 2780 -300 0 0 {name=l116 lab=m}
T {4 fins: drives clk_sel} 2840 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2800 -160 0 0 {name=Nn7 l=20e-9 nfin=3}
C {lab_pin.sym} 2820 -190 0 1 {name=l117 lab=out}
C {lab_pin.sym} 2820 -160 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2820 -130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2780 -160 0 0 {name=l120 lab=m}
T {3 fins} 2840 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 3200 -300 0 0 {name=Np8 l=20e-9 nfin=4}
C {lab_pin.sym} 3220 -330 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3220 -300 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3220 -270 0 1 {name=l123 lab=outb}
C {lab_pin.sym} 3180 -300 0 0 {name=l124 lab=mb}
T {copy of Np7} 3240 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 3200 -160 0 0 {name=Nn8 l=20e-9 nfin=3}
C {lab_pin.sym} 3220 -190 0 1 {name=l125 lab=outb}
C {lab_pin.sym} 3220 -160 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3220 -130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3180 -160 0 0 {name=l128 lab=mb}
T {copy of Nn7} 3240 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 2800 0 0 0 {name=Np9 l=20e-9 nfin=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l131 lab=out}
C {lab_pin.sym} 2780 0 0 0 {name=l132 lab=outb}
T {1 fin keeper: holds out and outb apart} 2840 -60 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2800 140 0 0 {name=Nn9 l=20e-9 nfin=1}
C {lab_pin.sym} 2820 110 0 1 {name=l133 lab=out}
C {lab_pin.sym} 2820 140 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2820 170 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2780 140 0 0 {name=l136 lab=outb}
T {1 fin keeper} 2840 80 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 3200 0 0 0 {name=Np10 l=20e-9 nfin=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=l139 lab=outb}
C {lab_pin.sym} 3180 0 0 0 {name=l140 lab=out}
T {copy of Np9} 3240 -60 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 3200 140 0 0 {name=Nn10 l=20e-9 nfin=1}
C {lab_pin.sym} 3220 110 0 1 {name=l141 lab=outb}
C {lab_pin.sym} 3220 140 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 3220 170 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3180 140 0 0 {name=l144 lab=out}
T {copy of Nn9} 3240 80 0 0 0.18 0.18 {}
C {capa.sym} 1900 420 0 0 {name=Cw_ta value=\{cwire\} m=1}
C {lab_pin.sym} 1900 390 0 0 {name=l145 lab=ta}
C {lab_pin.sym} 1900 450 0 0 {name=l146 lab=vss}
C {capa.sym} 2040 420 0 0 {name=Cw_tb value=\{cwire\} m=1}
C {lab_pin.sym} 2040 390 0 0 {name=l147 lab=tb}
C {lab_pin.sym} 2040 450 0 0 {name=l148 lab=vss}
C {capa.sym} 2180 420 0 0 {name=Cw_xa value=\{cwire\} m=1}
C {lab_pin.sym} 2180 390 0 0 {name=l149 lab=xa}
C {lab_pin.sym} 2180 450 0 0 {name=l150 lab=vss}
C {capa.sym} 2320 420 0 0 {name=Cw_xb value=\{cwire\} m=1}
C {lab_pin.sym} 2320 390 0 0 {name=l151 lab=xb}
C {lab_pin.sym} 2320 450 0 0 {name=l152 lab=vss}
C {capa.sym} 2460 420 0 0 {name=Cw_a value=\{cwire\} m=1}
C {lab_pin.sym} 2460 390 0 0 {name=l153 lab=a}
C {lab_pin.sym} 2460 450 0 0 {name=l154 lab=vss}
C {capa.sym} 2600 420 0 0 {name=Cw_b value=\{cwire\} m=1}
C {lab_pin.sym} 2600 390 0 0 {name=l155 lab=b}
C {lab_pin.sym} 2600 450 0 0 {name=l156 lab=vss}
C {capa.sym} 2740 420 0 0 {name=Cw_tc value=\{cwire\} m=1}
C {lab_pin.sym} 2740 390 0 0 {name=l157 lab=tc}
C {lab_pin.sym} 2740 450 0 0 {name=l158 lab=vss}
C {capa.sym} 2880 420 0 0 {name=Cw_td value=\{cwire\} m=1}
C {lab_pin.sym} 2880 390 0 0 {name=l159 lab=td}
C {lab_pin.sym} 2880 450 0 0 {name=l160 lab=vss}
C {capa.sym} 3020 420 0 0 {name=Cw_yc value=\{cwire\} m=1}
C {lab_pin.sym} 3020 390 0 0 {name=l161 lab=yc}
C {lab_pin.sym} 3020 450 0 0 {name=l162 lab=vss}
C {capa.sym} 3160 420 0 0 {name=Cw_yd value=\{cwire\} m=1}
C {lab_pin.sym} 3160 390 0 0 {name=l163 lab=yd}
C {lab_pin.sym} 3160 450 0 0 {name=l164 lab=vss}
C {capa.sym} 3300 420 0 0 {name=Cw_c value=\{cwire\} m=1}
C {lab_pin.sym} 3300 390 0 0 {name=l165 lab=c}
C {lab_pin.sym} 3300 450 0 0 {name=l166 lab=vss}
C {capa.sym} 3440 420 0 0 {name=Cw_cb value=\{cwire\} m=1}
C {lab_pin.sym} 3440 390 0 0 {name=l167 lab=cb}
C {lab_pin.sym} 3440 450 0 0 {name=l168 lab=vss}
C {capa.sym} 3580 420 0 0 {name=Cw_m value=\{cwire\} m=1}
C {lab_pin.sym} 3580 390 0 0 {name=l169 lab=m}
C {lab_pin.sym} 3580 450 0 0 {name=l170 lab=vss}
C {capa.sym} 3720 420 0 0 {name=Cw_mb value=\{cwire\} m=1}
C {lab_pin.sym} 3720 390 0 0 {name=l171 lab=mb}
C {lab_pin.sym} 3720 450 0 0 {name=l172 lab=vss}
C {capa.sym} 3860 420 0 0 {name=Cw_out value=\{cwire\} m=1}
C {lab_pin.sym} 3860 390 0 0 {name=l173 lab=out}
C {lab_pin.sym} 3860 450 0 0 {name=l174 lab=vss}
C {capa.sym} 4000 420 0 0 {name=Cw_outb value=\{cwire\} m=1}
C {lab_pin.sym} 4000 390 0 0 {name=l175 lab=outb}
C {lab_pin.sym} 4000 450 0 0 {name=l176 lab=vss}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=inn}
C {opin.sym} -380 -420 0 0 {name=p3 lab=out}
C {opin.sym} -380 -390 0 0 {name=p4 lab=outb}
C {iopin.sym} -380 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p6 lab=vss}
