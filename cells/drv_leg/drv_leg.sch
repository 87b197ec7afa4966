v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_leg.sch : one 240 ohm driver segment} -400 -500 0 0 0.3 0.3 {}
T {pull-up: NMOS followers, base plus seven binary fingers} -400 -420 0 0 0.25 0.25 {}
T {pull-down: base plus six fingers, each a fin or two over the sum below} -400 180 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 0 -280 0 0 {name=Nup0 l=20e-9 nfin=70
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{35*1.2e-15\} adej=\{40*1.2e-15\} psej=\{35*1.44e-7\} pdej=\{40*1.44e-7\}}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=vddq}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=pug[0]}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=pus0}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=vss}
T {70 fins, 14 fingers of 5, sources shared by pairs: base alone 264 ohm or more at ff_hot} 40 -330 0 0 0.15 0.15 {}
C {res.sym} 20 -150 0 0 {name=Rup0 value=\{1152/70*rscale\} m=1}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=pus0}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=pad}
T {1152 ohm x fin / fins: 6 % of the drive at ss_cold} 40 -160 0 0 0.15 0.15 {}
C {capa.sym} 120 -150 0 0 {name=Cw_pus0 value=\{cwire\} m=1}
C {lab_pin.sym} 120 -180 0 0 {name=l7 lab=pus0}
C {lab_pin.sym} 120 -120 0 0 {name=l8 lab=vss}
C {devices/nfet_lvt.sym} 320 -280 0 0 {name=Nup1 l=20e-9 nfin=4
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{2*1.2e-15\} adej=\{4*1.2e-15\} psej=\{2*1.44e-7\} pdej=\{4*1.44e-7\}}
C {lab_pin.sym} 340 -310 0 1 {name=l9 lab=vddq}
C {lab_pin.sym} 300 -280 0 0 {name=l10 lab=pug[1]}
C {lab_pin.sym} 340 -250 0 1 {name=l11 lab=pus1}
C {lab_pin.sym} 340 -280 0 1 {name=l12 lab=vss}
T {4 fins, 2 fingers of 2, one shared source: LSB, 4.4 fins a weight on average} 360 -330 0 0 0.15 0.15 {}
C {res.sym} 340 -150 0 0 {name=Rup1 value=\{1152/4*rscale\} m=1}
C {lab_pin.sym} 340 -180 0 0 {name=l13 lab=pus1}
C {lab_pin.sym} 340 -120 0 0 {name=l14 lab=pad}
T {1152 ohm x fin / fins} 360 -160 0 0 0.15 0.15 {}
C {capa.sym} 440 -150 0 0 {name=Cw_pus1 value=\{cwire\} m=1}
C {lab_pin.sym} 440 -180 0 0 {name=l15 lab=pus1}
C {lab_pin.sym} 440 -120 0 0 {name=l16 lab=vss}
C {devices/nfet_lvt.sym} 640 -280 0 0 {name=Nup2 l=20e-9 nfin=9
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{6*1.2e-15\} adej=\{6*1.2e-15\} psej=\{6*1.44e-7\} pdej=\{6*1.44e-7\}}
C {lab_pin.sym} 660 -310 0 1 {name=l17 lab=vddq}
C {lab_pin.sym} 620 -280 0 0 {name=l18 lab=pug[2]}
C {lab_pin.sym} 660 -250 0 1 {name=l19 lab=pus2}
C {lab_pin.sym} 660 -280 0 1 {name=l20 lab=vss}
T {9 fins, 3 fingers of 3, 2 source strips: 5 fins over the finger below} 680 -330 0 0 0.15 0.15 {}
C {res.sym} 660 -150 0 0 {name=Rup2 value=\{1152/9*rscale\} m=1}
C {lab_pin.sym} 660 -180 0 0 {name=l21 lab=pus2}
C {lab_pin.sym} 660 -120 0 0 {name=l22 lab=pad}
T {1152 ohm x fin / fins} 680 -160 0 0 0.15 0.15 {}
C {capa.sym} 760 -150 0 0 {name=Cw_pus2 value=\{cwire\} m=1}
C {lab_pin.sym} 760 -180 0 0 {name=l23 lab=pus2}
C {lab_pin.sym} 760 -120 0 0 {name=l24 lab=vss}
C {devices/nfet_lvt.sym} 960 -280 0 0 {name=Nup3 l=20e-9 nfin=18
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{9*1.2e-15\} adej=\{12*1.2e-15\} psej=\{9*1.44e-7\} pdej=\{12*1.44e-7\}}
C {lab_pin.sym} 980 -310 0 1 {name=l25 lab=vddq}
C {lab_pin.sym} 940 -280 0 0 {name=l26 lab=pug[3]}
C {lab_pin.sym} 980 -250 0 1 {name=l27 lab=pus3}
C {lab_pin.sym} 980 -280 0 1 {name=l28 lab=vss}
T {18 fins, 6 fingers of 3, sources shared by pairs} 1000 -330 0 0 0.15 0.15 {}
C {res.sym} 980 -150 0 0 {name=Rup3 value=\{1152/18*rscale\} m=1}
C {lab_pin.sym} 980 -180 0 0 {name=l29 lab=pus3}
C {lab_pin.sym} 980 -120 0 0 {name=l30 lab=pad}
T {1152 ohm x fin / fins} 1000 -160 0 0 0.15 0.15 {}
C {capa.sym} 1080 -150 0 0 {name=Cw_pus3 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 -180 0 0 {name=l31 lab=pus3}
C {lab_pin.sym} 1080 -120 0 0 {name=l32 lab=vss}
C {devices/nfet_lvt.sym} 1280 -280 0 0 {name=Nup4 l=20e-9 nfin=35
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{20*1.2e-15\} adej=\{20*1.2e-15\} psej=\{20*1.44e-7\} pdej=\{20*1.44e-7\}}
C {lab_pin.sym} 1300 -310 0 1 {name=l33 lab=vddq}
C {lab_pin.sym} 1260 -280 0 0 {name=l34 lab=pug[4]}
C {lab_pin.sym} 1300 -250 0 1 {name=l35 lab=pus4}
C {lab_pin.sym} 1300 -280 0 1 {name=l36 lab=vss}
T {35 fins, 7 fingers of 5, 4 source strips} 1320 -330 0 0 0.15 0.15 {}
C {res.sym} 1300 -150 0 0 {name=Rup4 value=\{1152/35*rscale\} m=1}
C {lab_pin.sym} 1300 -180 0 0 {name=l37 lab=pus4}
C {lab_pin.sym} 1300 -120 0 0 {name=l38 lab=pad}
T {1152 ohm x fin / fins} 1320 -160 0 0 0.15 0.15 {}
C {capa.sym} 1400 -150 0 0 {name=Cw_pus4 value=\{cwire\} m=1}
C {lab_pin.sym} 1400 -180 0 0 {name=l39 lab=pus4}
C {lab_pin.sym} 1400 -120 0 0 {name=l40 lab=vss}
C {devices/nfet_lvt.sym} 1600 -280 0 0 {name=Nup5 l=20e-9 nfin=70
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{35*1.2e-15\} adej=\{40*1.2e-15\} psej=\{35*1.44e-7\} pdej=\{40*1.44e-7\}}
C {lab_pin.sym} 1620 -310 0 1 {name=l41 lab=vddq}
C {lab_pin.sym} 1580 -280 0 0 {name=l42 lab=pug[5]}
C {lab_pin.sym} 1620 -250 0 1 {name=l43 lab=pus5}
C {lab_pin.sym} 1620 -280 0 1 {name=l44 lab=vss}
T {70 fins, 14 fingers of 5, sources shared by pairs} 1640 -330 0 0 0.15 0.15 {}
C {res.sym} 1620 -150 0 0 {name=Rup5 value=\{1152/70*rscale\} m=1}
C {lab_pin.sym} 1620 -180 0 0 {name=l45 lab=pus5}
C {lab_pin.sym} 1620 -120 0 0 {name=l46 lab=pad}
T {1152 ohm x fin / fins} 1640 -160 0 0 0.15 0.15 {}
C {capa.sym} 1720 -150 0 0 {name=Cw_pus5 value=\{cwire\} m=1}
C {lab_pin.sym} 1720 -180 0 0 {name=l47 lab=pus5}
C {lab_pin.sym} 1720 -120 0 0 {name=l48 lab=vss}
C {devices/nfet_lvt.sym} 1920 -280 0 0 {name=Nup6 l=20e-9 nfin=140
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{70*1.2e-15\} adej=\{75*1.2e-15\} psej=\{70*1.44e-7\} pdej=\{75*1.44e-7\}}
C {lab_pin.sym} 1940 -310 0 1 {name=l49 lab=vddq}
C {lab_pin.sym} 1900 -280 0 0 {name=l50 lab=pug[6]}
C {lab_pin.sym} 1940 -250 0 1 {name=l51 lab=pus6}
C {lab_pin.sym} 1940 -280 0 1 {name=l52 lab=vss}
T {140 fins, 28 fingers of 5, sources shared by pairs} 1960 -330 0 0 0.15 0.15 {}
C {res.sym} 1940 -150 0 0 {name=Rup6 value=\{1152/140*rscale\} m=1}
C {lab_pin.sym} 1940 -180 0 0 {name=l53 lab=pus6}
C {lab_pin.sym} 1940 -120 0 0 {name=l54 lab=pad}
T {1152 ohm x fin / fins} 1960 -160 0 0 0.15 0.15 {}
C {capa.sym} 2040 -150 0 0 {name=Cw_pus6 value=\{cwire\} m=1}
C {lab_pin.sym} 2040 -180 0 0 {name=l55 lab=pus6}
C {lab_pin.sym} 2040 -120 0 0 {name=l56 lab=vss}
C {devices/nfet_lvt.sym} 2240 -280 0 0 {name=Nup7 l=20e-9 nfin=280
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{140*1.2e-15\} adej=\{145*1.2e-15\} psej=\{140*1.44e-7\} pdej=\{145*1.44e-7\}}
C {lab_pin.sym} 2260 -310 0 1 {name=l57 lab=vddq}
C {lab_pin.sym} 2220 -280 0 0 {name=l58 lab=pug[7]}
C {lab_pin.sym} 2260 -250 0 1 {name=l59 lab=pus7}
C {lab_pin.sym} 2260 -280 0 1 {name=l60 lab=vss}
T {280 fins, 56 fingers of 5, sources shared by pairs: full code 216 ohm or less at ss_cold} 2280 -330 0 0 0.15 0.15 {}
C {res.sym} 2260 -150 0 0 {name=Rup7 value=\{1152/280*rscale\} m=1}
C {lab_pin.sym} 2260 -180 0 0 {name=l61 lab=pus7}
C {lab_pin.sym} 2260 -120 0 0 {name=l62 lab=pad}
T {1152 ohm x fin / fins} 2280 -160 0 0 0.15 0.15 {}
C {capa.sym} 2360 -150 0 0 {name=Cw_pus7 value=\{cwire\} m=1}
C {lab_pin.sym} 2360 -180 0 0 {name=l63 lab=pus7}
C {lab_pin.sym} 2360 -120 0 0 {name=l64 lab=vss}
C {res.sym} 20 260 0 0 {name=Rdn0 value=\{12000/36*rscale\} m=1}
C {lab_pin.sym} 20 230 0 0 {name=l65 lab=pad}
C {lab_pin.sym} 20 290 0 0 {name=l66 lab=pdd0}
T {12000 ohm x fin / 36: about two thirds of the leg, keeps the ODT linear at the read's high level} 40 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 0 400 0 0 {name=Ndn0 l=20e-9 nfin=36
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{21*1.2e-15\} adej=\{18*1.2e-15\} psej=\{21*1.44e-7\} pdej=\{18*1.44e-7\}}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=pdd0}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=pdg[0]}
C {lab_pin.sym} 20 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l70 lab=vss}
T {36 fins, 12 fingers of 3, drains shared by pairs: base alone 264 ohm or more at ff_cold, span 3 or more} 40 350 0 0 0.15 0.15 {}
C {capa.sym} 120 400 0 0 {name=Cw_pdd0 value=\{cwire\} m=1}
C {lab_pin.sym} 120 370 0 0 {name=l71 lab=pdd0}
C {lab_pin.sym} 120 430 0 0 {name=l72 lab=vss}
C {res.sym} 340 260 0 0 {name=Rdn1 value=\{12000/1*rscale\} m=1}
C {lab_pin.sym} 340 230 0 0 {name=l73 lab=pad}
C {lab_pin.sym} 340 290 0 0 {name=l74 lab=pdd1}
T {12000 ohm x fin / 1} 360 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 320 400 0 0 {name=Ndn1 l=20e-9 nfin=1
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{1*1.2e-15\} adej=\{1*1.2e-15\} psej=\{1*1.44e-7\} pdej=\{1*1.44e-7\}}
C {lab_pin.sym} 340 370 0 1 {name=l75 lab=pdd1}
C {lab_pin.sym} 300 400 0 0 {name=l76 lab=pdg[1]}
C {lab_pin.sym} 340 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 340 400 0 1 {name=l78 lab=vss}
T {1 fin: LSB, nothing to share} 360 350 0 0 0.15 0.15 {}
C {capa.sym} 440 400 0 0 {name=Cw_pdd1 value=\{cwire\} m=1}
C {lab_pin.sym} 440 370 0 0 {name=l79 lab=pdd1}
C {lab_pin.sym} 440 430 0 0 {name=l80 lab=vss}
C {res.sym} 660 260 0 0 {name=Rdn2 value=\{12000/3*rscale\} m=1}
C {lab_pin.sym} 660 230 0 0 {name=l81 lab=pad}
C {lab_pin.sym} 660 290 0 0 {name=l82 lab=pdd2}
T {12000 ohm x fin / 3} 680 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 640 400 0 0 {name=Ndn2 l=20e-9 nfin=3
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{2*1.2e-15\} adej=\{2*1.2e-15\} psej=\{2*1.44e-7\} pdej=\{2*1.44e-7\}}
C {lab_pin.sym} 660 370 0 1 {name=l83 lab=pdd2}
C {lab_pin.sym} 620 400 0 0 {name=l84 lab=pdg[2]}
C {lab_pin.sym} 660 430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l86 lab=vss}
T {3 fins, 3 fingers of 1, 2 drain strips: 2 fins over the finger below} 680 350 0 0 0.15 0.15 {}
C {capa.sym} 760 400 0 0 {name=Cw_pdd2 value=\{cwire\} m=1}
C {lab_pin.sym} 760 370 0 0 {name=l87 lab=pdd2}
C {lab_pin.sym} 760 430 0 0 {name=l88 lab=vss}
C {res.sym} 980 260 0 0 {name=Rdn3 value=\{12000/5*rscale\} m=1}
C {lab_pin.sym} 980 230 0 0 {name=l89 lab=pad}
C {lab_pin.sym} 980 290 0 0 {name=l90 lab=pdd3}
T {12000 ohm x fin / 5} 1000 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 960 400 0 0 {name=Ndn3 l=20e-9 nfin=5
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{3*1.2e-15\} adej=\{3*1.2e-15\} psej=\{3*1.44e-7\} pdej=\{3*1.44e-7\}}
C {lab_pin.sym} 980 370 0 1 {name=l91 lab=pdd3}
C {lab_pin.sym} 940 400 0 0 {name=l92 lab=pdg[3]}
C {lab_pin.sym} 980 430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l94 lab=vss}
T {5 fins, 5 fingers of 1, 3 drain strips: 1 fin over the fingers below} 1000 350 0 0 0.15 0.15 {}
C {capa.sym} 1080 400 0 0 {name=Cw_pdd3 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 370 0 0 {name=l95 lab=pdd3}
C {lab_pin.sym} 1080 430 0 0 {name=l96 lab=vss}
C {res.sym} 1300 260 0 0 {name=Rdn4 value=\{12000/10*rscale\} m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l97 lab=pad}
C {lab_pin.sym} 1300 290 0 0 {name=l98 lab=pdd4}
T {12000 ohm x fin / 10} 1320 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1280 400 0 0 {name=Ndn4 l=20e-9 nfin=10
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{10*1.2e-15\} adej=\{5*1.2e-15\} psej=\{10*1.44e-7\} pdej=\{5*1.44e-7\}}
C {lab_pin.sym} 1300 370 0 1 {name=l99 lab=pdd4}
C {lab_pin.sym} 1260 400 0 0 {name=l100 lab=pdg[4]}
C {lab_pin.sym} 1300 430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l102 lab=vss}
T {10 fins, 2 fingers of 5, one shared drain: 1 fin over the fingers below} 1320 350 0 0 0.15 0.15 {}
C {capa.sym} 1400 400 0 0 {name=Cw_pdd4 value=\{cwire\} m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l103 lab=pdd4}
C {lab_pin.sym} 1400 430 0 0 {name=l104 lab=vss}
C {res.sym} 1620 260 0 0 {name=Rdn5 value=\{12000/20*rscale\} m=1}
C {lab_pin.sym} 1620 230 0 0 {name=l105 lab=pad}
C {lab_pin.sym} 1620 290 0 0 {name=l106 lab=pdd5}
T {12000 ohm x fin / 20} 1640 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1600 400 0 0 {name=Ndn5 l=20e-9 nfin=20
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{15*1.2e-15\} adej=\{10*1.2e-15\} psej=\{15*1.44e-7\} pdej=\{10*1.44e-7\}}
C {lab_pin.sym} 1620 370 0 1 {name=l107 lab=pdd5}
C {lab_pin.sym} 1580 400 0 0 {name=l108 lab=pdg[5]}
C {lab_pin.sym} 1620 430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l110 lab=vss}
T {20 fins, 4 fingers of 5, drains shared by pairs: 1 fin over the fingers below} 1640 350 0 0 0.15 0.15 {}
C {capa.sym} 1720 400 0 0 {name=Cw_pdd5 value=\{cwire\} m=1}
C {lab_pin.sym} 1720 370 0 0 {name=l111 lab=pdd5}
C {lab_pin.sym} 1720 430 0 0 {name=l112 lab=vss}
C {res.sym} 1940 260 0 0 {name=Rdn6 value=\{12000/40*rscale\} m=1}
C {lab_pin.sym} 1940 230 0 0 {name=l113 lab=pad}
C {lab_pin.sym} 1940 290 0 0 {name=l114 lab=pdd6}
T {12000 ohm x fin / 40} 1960 250 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1920 400 0 0 {name=Ndn6 l=20e-9 nfin=40
format="@name @pinlist nmos_lvt l=@l nfin=@nfin asej=@asej adej=@adej psej=@psej pdej=@pdej"
asej=\{25*1.2e-15\} adej=\{20*1.2e-15\} psej=\{25*1.44e-7\} pdej=\{20*1.44e-7\}}
C {lab_pin.sym} 1940 370 0 1 {name=l115 lab=pdd6}
C {lab_pin.sym} 1900 400 0 0 {name=l116 lab=pdg[6]}
C {lab_pin.sym} 1940 430 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l118 lab=vss}
T {40 fins, 8 fingers of 5, drains shared by pairs: 1 fin over, full code 216 ohm or less at ss_hot} 1960 350 0 0 0.15 0.15 {}
C {capa.sym} 2040 400 0 0 {name=Cw_pdd6 value=\{cwire\} m=1}
C {lab_pin.sym} 2040 370 0 0 {name=l119 lab=pdd6}
C {lab_pin.sym} 2040 430 0 0 {name=l120 lab=vss}
C {capa.sym} 2700 100 0 0 {name=Cw_pad value=\{cwire\} m=1}
C {lab_pin.sym} 2700 70 0 0 {name=l121 lab=pad}
C {lab_pin.sym} 2700 130 0 0 {name=l122 lab=vss}
C {ipin.sym} -400 -350 0 0 {name=p123 lab=pug[7:0]}
C {ipin.sym} -400 -320 0 0 {name=p124 lab=pdg[6:0]}
C {iopin.sym} -400 -290 0 0 {name=p125 lab=pad}
C {iopin.sym} -400 -260 0 0 {name=p126 lab=vddq}
C {iopin.sym} -400 -230 0 0 {name=p127 lab=vss}
