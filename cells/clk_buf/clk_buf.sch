v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf.sch : sampling clock driver for eight slices} -400 -560 0 0 0.4 0.4 {}
T {Two matched tapered chains. Cross-coupled keepers after the first two stages average the edges} -400 -520 0 0 0.2 0.2 {}
T {of the two delay lines, so clk and clkb stay complementary.} -400 -500 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Npa1 l=20e-9 nfin=3}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=a1}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=in}
T {3 fins: same load as a dly_stage input} 40 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 -160 0 0 {name=Nna1 l=20e-9 nfin=2}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 20 -160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -160 0 0 {name=l8 lab=in}
T {2 fins} 40 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 0 100 0 0 {name=Npb1 l=20e-9 nfin=3}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=b1}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=inb}
T {copy of Npa1} 40 40 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 240 0 0 {name=Nnb1 l=20e-9 nfin=2}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 20 240 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l16 lab=inb}
T {copy of Nna1} 40 180 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 -300 0 0 {name=Npa2 l=20e-9 nfin=11}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=a2}
C {lab_pin.sym} 380 -300 0 0 {name=l20 lab=a1}
T {11 fins: taper of 4} 440 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 -160 0 0 {name=Nna2 l=20e-9 nfin=8}
C {lab_pin.sym} 420 -190 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 420 -160 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 -160 0 0 {name=l24 lab=a1}
T {8 fins} 440 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 100 0 0 {name=Npb2 l=20e-9 nfin=11}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=b2}
C {lab_pin.sym} 380 100 0 0 {name=l28 lab=b1}
T {copy of Npa2} 440 40 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 240 0 0 {name=Nnb2 l=20e-9 nfin=8}
C {lab_pin.sym} 420 210 0 1 {name=l29 lab=b2}
C {lab_pin.sym} 420 240 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=l32 lab=b1}
T {copy of Nna2} 440 180 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 800 -300 0 0 {name=Npa3 l=20e-9 nfin=44}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=a3}
C {lab_pin.sym} 780 -300 0 0 {name=l36 lab=a2}
T {44 fins: taper of 4} 840 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 800 -160 0 0 {name=Nna3 l=20e-9 nfin=32}
C {lab_pin.sym} 820 -190 0 1 {name=l37 lab=a3}
C {lab_pin.sym} 820 -160 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 820 -130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 780 -160 0 0 {name=l40 lab=a2}
T {32 fins} 840 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 800 100 0 0 {name=Npb3 l=20e-9 nfin=44}
C {lab_pin.sym} 820 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=l43 lab=b3}
C {lab_pin.sym} 780 100 0 0 {name=l44 lab=b2}
T {copy of Npa3} 840 40 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 800 240 0 0 {name=Nnb3 l=20e-9 nfin=32}
C {lab_pin.sym} 820 210 0 1 {name=l45 lab=b3}
C {lab_pin.sym} 820 240 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 240 0 0 {name=l48 lab=b2}
T {copy of Nna3} 840 180 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1200 -300 0 0 {name=Npa4 l=20e-9 nfin=220}
C {lab_pin.sym} 1220 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 -270 0 1 {name=l51 lab=clk}
C {lab_pin.sym} 1180 -300 0 0 {name=l52 lab=a3}
T {220 fins: drives about 100 fF: 16 ps edges at ss_hot} 1240 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1200 -160 0 0 {name=Nna4 l=20e-9 nfin=160}
C {lab_pin.sym} 1220 -190 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 1220 -160 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1220 -130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1180 -160 0 0 {name=l56 lab=a3}
T {160 fins} 1240 -220 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1200 100 0 0 {name=Npb4 l=20e-9 nfin=220}
C {lab_pin.sym} 1220 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 100 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l59 lab=clkb}
C {lab_pin.sym} 1180 100 0 0 {name=l60 lab=b3}
T {copy of Npa4} 1240 40 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1200 240 0 0 {name=Nnb4 l=20e-9 nfin=160}
C {lab_pin.sym} 1220 210 0 1 {name=l61 lab=clkb}
C {lab_pin.sym} 1220 240 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1220 270 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=l64 lab=b3}
T {copy of Nna4} 1240 180 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 1800 -300 0 0 {name=Npk1 l=20e-9 nfin=1}
C {lab_pin.sym} 1820 -330 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1820 -300 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1820 -270 0 1 {name=l67 lab=a1}
C {lab_pin.sym} 1780 -300 0 0 {name=l68 lab=b1}
T {1 fin keeper} 1840 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 1800 -160 0 0 {name=Nnk1 l=20e-9 nfin=1}
C {lab_pin.sym} 1820 -190 0 1 {name=l69 lab=a1}
C {lab_pin.sym} 1820 -160 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1820 -130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1780 -160 0 0 {name=l72 lab=b1}
C {devices/pfet_lvt.sym} 2200 -300 0 0 {name=Npk2 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2220 -270 0 1 {name=l75 lab=b1}
C {lab_pin.sym} 2180 -300 0 0 {name=l76 lab=a1}
T {copy} 2240 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2200 -160 0 0 {name=Nnk2 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 -190 0 1 {name=l77 lab=b1}
C {lab_pin.sym} 2220 -160 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2220 -130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2180 -160 0 0 {name=l80 lab=a1}
C {devices/pfet_lvt.sym} 2600 -300 0 0 {name=Npk3 l=20e-9 nfin=4}
C {lab_pin.sym} 2620 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2620 -300 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2620 -270 0 1 {name=l83 lab=a2}
C {lab_pin.sym} 2580 -300 0 0 {name=l84 lab=b2}
T {4 fins: a third of the stage} 2640 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 2600 -160 0 0 {name=Nnk3 l=20e-9 nfin=3}
C {lab_pin.sym} 2620 -190 0 1 {name=l85 lab=a2}
C {lab_pin.sym} 2620 -160 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2620 -130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2580 -160 0 0 {name=l88 lab=b2}
C {devices/pfet_lvt.sym} 3000 -300 0 0 {name=Npk4 l=20e-9 nfin=4}
C {lab_pin.sym} 3020 -330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3020 -300 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3020 -270 0 1 {name=l91 lab=b2}
C {lab_pin.sym} 2980 -300 0 0 {name=l92 lab=a2}
T {copy} 3040 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 3000 -160 0 0 {name=Nnk4 l=20e-9 nfin=3}
C {lab_pin.sym} 3020 -190 0 1 {name=l93 lab=b2}
C {lab_pin.sym} 3020 -160 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3020 -130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2980 -160 0 0 {name=l96 lab=a2}
C {capa.sym} 1800 160 0 0 {name=Cw_a1 value=\{cwire\} m=1}
C {lab_pin.sym} 1800 130 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 1800 190 0 0 {name=l98 lab=vss}
C {capa.sym} 1940 160 0 0 {name=Cw_a2 value=\{cwire\} m=1}
C {lab_pin.sym} 1940 130 0 0 {name=l99 lab=a2}
C {lab_pin.sym} 1940 190 0 0 {name=l100 lab=vss}
C {capa.sym} 2080 160 0 0 {name=Cw_a3 value=\{cwire\} m=1}
C {lab_pin.sym} 2080 130 0 0 {name=l101 lab=a3}
C {lab_pin.sym} 2080 190 0 0 {name=l102 lab=vss}
C {capa.sym} 2220 160 0 0 {name=Cw_b1 value=\{cwire\} m=1}
C {lab_pin.sym} 2220 130 0 0 {name=l103 lab=b1}
C {lab_pin.sym} 2220 190 0 0 {name=l104 lab=vss}
C {capa.sym} 2360 160 0 0 {name=Cw_b2 value=\{cwire\} m=1}
C {lab_pin.sym} 2360 130 0 0 {name=l105 lab=b2}
C {lab_pin.sym} 2360 190 0 0 {name=l106 lab=vss}
C {capa.sym} 2500 160 0 0 {name=Cw_b3 value=\{cwire\} m=1}
C {lab_pin.sym} 2500 130 0 0 {name=l107 lab=b3}
C {lab_pin.sym} 2500 190 0 0 {name=l108 lab=vss}
C {capa.sym} 2640 160 0 0 {name=Cw_clk value=\{cwire\} m=1}
C {lab_pin.sym} 2640 130 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 2640 190 0 0 {name=l110 lab=vss}
C {capa.sym} 2780 160 0 0 {name=Cw_clkb value=\{cwire\} m=1}
C {lab_pin.sym} 2780 130 0 0 {name=l111 lab=clkb}
C {lab_pin.sym} 2780 190 0 0 {name=l112 lab=vss}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=in}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=inb}
C {opin.sym} -380 -420 0 0 {name=p3 lab=clk}
C {opin.sym} -380 -390 0 0 {name=p4 lab=clkb}
C {iopin.sym} -380 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p6 lab=vss}
