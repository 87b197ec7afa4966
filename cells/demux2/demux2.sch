v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux2.sch : 1:2 demultiplexer, four bits on one 2 GHz edge} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p_de lab=de}
C {ipin.sym} -400 -270 0 0 {name=p_do lab=do}
C {ipin.sym} -400 -240 0 0 {name=p_clk2 lab=clk2}
C {opin.sym} -400 -210 0 0 {name=p_q lab=q[3:0]}
C {opin.sym} -400 -180 0 0 {name=p_rclk lab=rclk}
C {iopin.sym} -400 -150 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
T {clock buffer} -40 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Np_ckb l=20e-9 nfin=4}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=clk2}
T {4 fins: drives six flip-flops} 110 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 -190 0 0 {name=Nn_ckb l=20e-9 nfin=3}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -190 0 0 {name=l8 lab=clk2}
C {devices/pfet_lvt.sym} 0 -80 0 0 {name=Np_ck l=20e-9 nfin=4}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=ck}
C {lab_pin.sym} -20 -80 0 0 {name=l12 lab=ckb}
T {matches Np_ckb} 110 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 30 0 0 {name=Nn_ck l=20e-9 nfin=3}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 30 0 0 {name=l16 lab=ckb}
C {devices/pfet_lvt.sym} 0 140 0 0 {name=Np_rclk l=20e-9 nfin=6}
C {lab_pin.sym} 20 110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=rclk}
C {lab_pin.sym} -20 140 0 0 {name=l20 lab=ck}
T {6 fins: rclk rises mid-way between q changes} 110 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 250 0 0 {name=Nn_rclk l=20e-9 nfin=4}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=rclk}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=ck}
T {even-bit hold delay} 520 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 560 -300 0 0 {name=Np_dly1 l=20e-9 nfin=1}
C {lab_pin.sym} 580 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -300 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 580 -270 0 1 {name=l27 lab=de_d1}
C {lab_pin.sym} 540 -300 0 0 {name=l28 lab=de}
T {1 fin each: 8 stages, 34 ps hold at ff_cold} 670 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 -190 0 0 {name=Nn_dly1 l=20e-9 nfin=1}
C {lab_pin.sym} 580 -220 0 1 {name=l29 lab=de_d1}
C {lab_pin.sym} 580 -190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 -160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 -190 0 0 {name=l32 lab=de}
C {devices/pfet_lvt.sym} 560 -80 0 0 {name=Np_dly2 l=20e-9 nfin=1}
C {lab_pin.sym} 580 -110 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -80 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 580 -50 0 1 {name=l35 lab=de_d2}
C {lab_pin.sym} 540 -80 0 0 {name=l36 lab=de_d1}
C {devices/nfet_lvt.sym} 560 30 0 0 {name=Nn_dly2 l=20e-9 nfin=1}
C {lab_pin.sym} 580 0 0 1 {name=l37 lab=de_d2}
C {lab_pin.sym} 580 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 580 60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 30 0 0 {name=l40 lab=de_d1}
C {devices/pfet_lvt.sym} 560 140 0 0 {name=Np_dly3 l=20e-9 nfin=1}
C {lab_pin.sym} 580 110 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 140 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 580 170 0 1 {name=l43 lab=de_d3}
C {lab_pin.sym} 540 140 0 0 {name=l44 lab=de_d2}
C {devices/nfet_lvt.sym} 560 250 0 0 {name=Nn_dly3 l=20e-9 nfin=1}
C {lab_pin.sym} 580 220 0 1 {name=l45 lab=de_d3}
C {lab_pin.sym} 580 250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 580 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l48 lab=de_d2}
C {devices/pfet_lvt.sym} 560 360 0 0 {name=Np_dly4 l=20e-9 nfin=1}
C {lab_pin.sym} 580 330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 360 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 580 390 0 1 {name=l51 lab=de_d4}
C {lab_pin.sym} 540 360 0 0 {name=l52 lab=de_d3}
C {devices/nfet_lvt.sym} 560 470 0 0 {name=Nn_dly4 l=20e-9 nfin=1}
C {lab_pin.sym} 580 440 0 1 {name=l53 lab=de_d4}
C {lab_pin.sym} 580 470 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 500 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 470 0 0 {name=l56 lab=de_d3}
C {devices/pfet_lvt.sym} 560 580 0 0 {name=Np_dly5 l=20e-9 nfin=1}
C {lab_pin.sym} 580 550 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 580 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 580 610 0 1 {name=l59 lab=de_d5}
C {lab_pin.sym} 540 580 0 0 {name=l60 lab=de_d4}
C {devices/nfet_lvt.sym} 560 690 0 0 {name=Nn_dly5 l=20e-9 nfin=1}
C {lab_pin.sym} 580 660 0 1 {name=l61 lab=de_d5}
C {lab_pin.sym} 580 690 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 580 720 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 690 0 0 {name=l64 lab=de_d4}
C {devices/pfet_lvt.sym} 560 800 0 0 {name=Np_dly6 l=20e-9 nfin=1}
C {lab_pin.sym} 580 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 800 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 580 830 0 1 {name=l67 lab=de_d6}
C {lab_pin.sym} 540 800 0 0 {name=l68 lab=de_d5}
C {devices/nfet_lvt.sym} 560 910 0 0 {name=Nn_dly6 l=20e-9 nfin=1}
C {lab_pin.sym} 580 880 0 1 {name=l69 lab=de_d6}
C {lab_pin.sym} 580 910 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 580 940 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 910 0 0 {name=l72 lab=de_d5}
C {devices/pfet_lvt.sym} 560 1020 0 0 {name=Np_dly7 l=20e-9 nfin=1}
C {lab_pin.sym} 580 990 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 1020 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 580 1050 0 1 {name=l75 lab=de_d7}
C {lab_pin.sym} 540 1020 0 0 {name=l76 lab=de_d6}
C {devices/nfet_lvt.sym} 560 1130 0 0 {name=Nn_dly7 l=20e-9 nfin=1}
C {lab_pin.sym} 580 1100 0 1 {name=l77 lab=de_d7}
C {lab_pin.sym} 580 1130 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 1160 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 1130 0 0 {name=l80 lab=de_d6}
C {devices/pfet_lvt.sym} 560 1240 0 0 {name=Np_dly8 l=20e-9 nfin=1}
C {lab_pin.sym} 580 1210 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 580 1240 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 580 1270 0 1 {name=l83 lab=de_dly}
C {lab_pin.sym} 540 1240 0 0 {name=l84 lab=de_d7}
C {devices/nfet_lvt.sym} 560 1350 0 0 {name=Nn_dly8 l=20e-9 nfin=1}
C {lab_pin.sym} 580 1320 0 1 {name=l85 lab=de_dly}
C {lab_pin.sym} 580 1350 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 580 1380 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 540 1350 0 0 {name=l88 lab=de_d7}
T {e0 on the clk2 fall, master} 1080 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1120 -300 0 0 {name=Nn_e0_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 1140 -330 0 1 {name=l89 lab=e0_m}
C {lab_pin.sym} 1140 -300 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1140 -270 0 1 {name=l91 lab=de_dly}
C {lab_pin.sym} 1100 -300 0 0 {name=l92 lab=ck}
T {1 fin: master TG} 1230 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 -190 0 0 {name=Np_e0_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 1140 -220 0 1 {name=l93 lab=de_dly}
C {lab_pin.sym} 1140 -190 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1140 -160 0 1 {name=l95 lab=e0_m}
C {lab_pin.sym} 1100 -190 0 0 {name=l96 lab=ckb}
C {devices/pfet_lvt.sym} 1120 -80 0 0 {name=Np_e0_mb l=20e-9 nfin=1}
C {lab_pin.sym} 1140 -110 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1140 -80 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1140 -50 0 1 {name=l99 lab=e0_mb}
C {lab_pin.sym} 1100 -80 0 0 {name=l100 lab=e0_m}
C {devices/nfet_lvt.sym} 1120 30 0 0 {name=Nn_e0_mb l=20e-9 nfin=1}
C {lab_pin.sym} 1140 0 0 1 {name=l101 lab=e0_mb}
C {lab_pin.sym} 1140 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1140 60 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1100 30 0 0 {name=l104 lab=e0_m}
C {devices/pfet_lvt.sym} 1120 140 0 0 {name=Np_e0_mk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 110 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1140 140 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1140 170 0 1 {name=l107 lab=e0_mk}
C {lab_pin.sym} 1100 140 0 0 {name=l108 lab=e0_mb}
T {1 fin: keeper} 1230 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 250 0 0 {name=Nn_e0_mk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 220 0 1 {name=l109 lab=e0_mk}
C {lab_pin.sym} 1140 250 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1140 280 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 250 0 0 {name=l112 lab=e0_mb}
C {devices/nfet_lvt.sym} 1120 360 0 0 {name=Nn_e0_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 330 0 1 {name=l113 lab=e0_m}
C {lab_pin.sym} 1140 360 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1140 390 0 1 {name=l115 lab=e0_mk}
C {lab_pin.sym} 1100 360 0 0 {name=l116 lab=ckb}
T {1 fin: keeper TG, no floating stack node} 1230 350 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 470 0 0 {name=Np_e0_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 440 0 1 {name=l117 lab=e0_mk}
C {lab_pin.sym} 1140 470 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1140 500 0 1 {name=l119 lab=e0_m}
C {lab_pin.sym} 1100 470 0 0 {name=l120 lab=ck}
T {e0 on the clk2 fall, slave} 1640 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1680 -300 0 0 {name=Nn_e0_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -330 0 1 {name=l121 lab=e0_s}
C {lab_pin.sym} 1700 -300 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1700 -270 0 1 {name=l123 lab=e0_mb}
C {lab_pin.sym} 1660 -300 0 0 {name=l124 lab=ckb}
T {1 fin: slave TG} 1790 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1680 -190 0 0 {name=Np_e0_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -220 0 1 {name=l125 lab=e0_mb}
C {lab_pin.sym} 1700 -190 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1700 -160 0 1 {name=l127 lab=e0_s}
C {lab_pin.sym} 1660 -190 0 0 {name=l128 lab=ck}
C {devices/pfet_lvt.sym} 1680 -80 0 0 {name=Np_e0_q l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -110 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1700 -80 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1700 -50 0 1 {name=l131 lab=e0}
C {lab_pin.sym} 1660 -80 0 0 {name=l132 lab=e0_s}
C {devices/nfet_lvt.sym} 1680 30 0 0 {name=Nn_e0_q l=20e-9 nfin=1}
C {lab_pin.sym} 1700 0 0 1 {name=l133 lab=e0}
C {lab_pin.sym} 1700 30 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1700 60 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1660 30 0 0 {name=l136 lab=e0_s}
C {devices/pfet_lvt.sym} 1680 140 0 0 {name=Np_e0_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 110 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1700 140 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1700 170 0 1 {name=l139 lab=e0_sk}
C {lab_pin.sym} 1660 140 0 0 {name=l140 lab=e0}
T {1 fin: keeper} 1790 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 250 0 0 {name=Nn_e0_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 220 0 1 {name=l141 lab=e0_sk}
C {lab_pin.sym} 1700 250 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1700 280 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1660 250 0 0 {name=l144 lab=e0}
C {devices/nfet_lvt.sym} 1680 360 0 0 {name=Nn_e0_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 330 0 1 {name=l145 lab=e0_s}
C {lab_pin.sym} 1700 360 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1700 390 0 1 {name=l147 lab=e0_sk}
C {lab_pin.sym} 1660 360 0 0 {name=l148 lab=ck}
T {1 fin: keeper TG} 1790 350 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1680 470 0 0 {name=Np_e0_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 440 0 1 {name=l149 lab=e0_sk}
C {lab_pin.sym} 1700 470 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1700 500 0 1 {name=l151 lab=e0_s}
C {lab_pin.sym} 1660 470 0 0 {name=l152 lab=ckb}
T {o0 on the clk2 fall, master} -40 360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 0 420 0 0 {name=Nn_o0_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 20 390 0 1 {name=l153 lab=o0_m}
C {lab_pin.sym} 20 420 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l155 lab=do}
C {lab_pin.sym} -20 420 0 0 {name=l156 lab=ck}
T {1 fin: master TG} 110 410 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 530 0 0 {name=Np_o0_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 20 500 0 1 {name=l157 lab=do}
C {lab_pin.sym} 20 530 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l159 lab=o0_m}
C {lab_pin.sym} -20 530 0 0 {name=l160 lab=ckb}
C {devices/pfet_lvt.sym} 0 640 0 0 {name=Np_o0_mb l=20e-9 nfin=1}
C {lab_pin.sym} 20 610 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l163 lab=o0_mb}
C {lab_pin.sym} -20 640 0 0 {name=l164 lab=o0_m}
C {devices/nfet_lvt.sym} 0 750 0 0 {name=Nn_o0_mb l=20e-9 nfin=1}
C {lab_pin.sym} 20 720 0 1 {name=l165 lab=o0_mb}
C {lab_pin.sym} 20 750 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l167 lab=vss}
C {lab_pin.sym} -20 750 0 0 {name=l168 lab=o0_m}
C {devices/pfet_lvt.sym} 0 860 0 0 {name=Np_o0_mk l=20e-9 nfin=1}
C {lab_pin.sym} 20 830 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 20 860 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 20 890 0 1 {name=l171 lab=o0_mk}
C {lab_pin.sym} -20 860 0 0 {name=l172 lab=o0_mb}
T {1 fin: keeper} 110 850 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 970 0 0 {name=Nn_o0_mk l=20e-9 nfin=1}
C {lab_pin.sym} 20 940 0 1 {name=l173 lab=o0_mk}
C {lab_pin.sym} 20 970 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l175 lab=vss}
C {lab_pin.sym} -20 970 0 0 {name=l176 lab=o0_mb}
C {devices/nfet_lvt.sym} 0 1080 0 0 {name=Nn_o0_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 20 1050 0 1 {name=l177 lab=o0_m}
C {lab_pin.sym} 20 1080 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 20 1110 0 1 {name=l179 lab=o0_mk}
C {lab_pin.sym} -20 1080 0 0 {name=l180 lab=ckb}
T {1 fin: keeper TG, no floating stack node} 110 1070 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 1190 0 0 {name=Np_o0_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 20 1160 0 1 {name=l181 lab=o0_mk}
C {lab_pin.sym} 20 1190 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 20 1220 0 1 {name=l183 lab=o0_m}
C {lab_pin.sym} -20 1190 0 0 {name=l184 lab=ck}
T {o0 on the clk2 fall, slave} 1080 580 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1120 640 0 0 {name=Nn_o0_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 610 0 1 {name=l185 lab=o0_s}
C {lab_pin.sym} 1140 640 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1140 670 0 1 {name=l187 lab=o0_mb}
C {lab_pin.sym} 1100 640 0 0 {name=l188 lab=ckb}
T {1 fin: slave TG} 1230 630 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 750 0 0 {name=Np_o0_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 720 0 1 {name=l189 lab=o0_mb}
C {lab_pin.sym} 1140 750 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1140 780 0 1 {name=l191 lab=o0_s}
C {lab_pin.sym} 1100 750 0 0 {name=l192 lab=ck}
C {devices/pfet_lvt.sym} 1120 860 0 0 {name=Np_o0_q l=20e-9 nfin=1}
C {lab_pin.sym} 1140 830 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1140 860 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1140 890 0 1 {name=l195 lab=o0}
C {lab_pin.sym} 1100 860 0 0 {name=l196 lab=o0_s}
C {devices/nfet_lvt.sym} 1120 970 0 0 {name=Nn_o0_q l=20e-9 nfin=1}
C {lab_pin.sym} 1140 940 0 1 {name=l197 lab=o0}
C {lab_pin.sym} 1140 970 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1140 1000 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1100 970 0 0 {name=l200 lab=o0_s}
C {devices/pfet_lvt.sym} 1120 1080 0 0 {name=Np_o0_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1050 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1140 1080 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1140 1110 0 1 {name=l203 lab=o0_sk}
C {lab_pin.sym} 1100 1080 0 0 {name=l204 lab=o0}
T {1 fin: keeper} 1230 1070 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 1190 0 0 {name=Nn_o0_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1160 0 1 {name=l205 lab=o0_sk}
C {lab_pin.sym} 1140 1190 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1140 1220 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1100 1190 0 0 {name=l208 lab=o0}
C {devices/nfet_lvt.sym} 1120 1300 0 0 {name=Nn_o0_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1270 0 1 {name=l209 lab=o0_s}
C {lab_pin.sym} 1140 1300 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1140 1330 0 1 {name=l211 lab=o0_sk}
C {lab_pin.sym} 1100 1300 0 0 {name=l212 lab=ck}
T {1 fin: keeper TG} 1230 1290 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 1410 0 0 {name=Np_o0_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1380 0 1 {name=l213 lab=o0_sk}
C {lab_pin.sym} 1140 1410 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1140 1440 0 1 {name=l215 lab=o0_s}
C {lab_pin.sym} 1100 1410 0 0 {name=l216 lab=ckb}
T {q[0] on the clk2 rise, master} 1640 580 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1680 640 0 0 {name=Nn_q0_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 1700 610 0 1 {name=l217 lab=q0_m}
C {lab_pin.sym} 1700 640 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1700 670 0 1 {name=l219 lab=e0}
C {lab_pin.sym} 1660 640 0 0 {name=l220 lab=ckb}
T {1 fin: master TG} 1790 630 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1680 750 0 0 {name=Np_q0_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 1700 720 0 1 {name=l221 lab=e0}
C {lab_pin.sym} 1700 750 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1700 780 0 1 {name=l223 lab=q0_m}
C {lab_pin.sym} 1660 750 0 0 {name=l224 lab=ck}
C {devices/pfet_lvt.sym} 1680 860 0 0 {name=Np_q0_mb l=20e-9 nfin=1}
C {lab_pin.sym} 1700 830 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1700 860 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 1700 890 0 1 {name=l227 lab=q0_mb}
C {lab_pin.sym} 1660 860 0 0 {name=l228 lab=q0_m}
C {devices/nfet_lvt.sym} 1680 970 0 0 {name=Nn_q0_mb l=20e-9 nfin=1}
C {lab_pin.sym} 1700 940 0 1 {name=l229 lab=q0_mb}
C {lab_pin.sym} 1700 970 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1700 1000 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1660 970 0 0 {name=l232 lab=q0_m}
C {devices/pfet_lvt.sym} 1680 1080 0 0 {name=Np_q0_mk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1050 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1700 1080 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1700 1110 0 1 {name=l235 lab=q0_mk}
C {lab_pin.sym} 1660 1080 0 0 {name=l236 lab=q0_mb}
T {1 fin: keeper} 1790 1070 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 1190 0 0 {name=Nn_q0_mk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1160 0 1 {name=l237 lab=q0_mk}
C {lab_pin.sym} 1700 1190 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1700 1220 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1660 1190 0 0 {name=l240 lab=q0_mb}
C {devices/nfet_lvt.sym} 1680 1300 0 0 {name=Nn_q0_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1270 0 1 {name=l241 lab=q0_m}
C {lab_pin.sym} 1700 1300 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1700 1330 0 1 {name=l243 lab=q0_mk}
C {lab_pin.sym} 1660 1300 0 0 {name=l244 lab=ck}
T {1 fin: keeper TG, no floating stack node} 1790 1290 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1680 1410 0 0 {name=Np_q0_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1380 0 1 {name=l245 lab=q0_mk}
C {lab_pin.sym} 1700 1410 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1700 1440 0 1 {name=l247 lab=q0_m}
C {lab_pin.sym} 1660 1410 0 0 {name=l248 lab=ckb}
T {q[0] on the clk2 rise, slave} -40 1300 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 0 1360 0 0 {name=Nn_q0_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 20 1330 0 1 {name=l249 lab=q0_s}
C {lab_pin.sym} 20 1360 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 20 1390 0 1 {name=l251 lab=q0_mb}
C {lab_pin.sym} -20 1360 0 0 {name=l252 lab=ck}
T {1 fin: slave TG} 110 1350 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 1470 0 0 {name=Np_q0_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 20 1440 0 1 {name=l253 lab=q0_mb}
C {lab_pin.sym} 20 1470 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l255 lab=q0_s}
C {lab_pin.sym} -20 1470 0 0 {name=l256 lab=ckb}
C {devices/pfet_lvt.sym} 0 1580 0 0 {name=Np_q0_q l=20e-9 nfin=2}
C {lab_pin.sym} 20 1550 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 20 1580 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 20 1610 0 1 {name=l259 lab=q[0]}
C {lab_pin.sym} -20 1580 0 0 {name=l260 lab=q0_s}
T {2 fins: drives the logic input} 110 1570 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 1690 0 0 {name=Nn_q0_q l=20e-9 nfin=2}
C {lab_pin.sym} 20 1660 0 1 {name=l261 lab=q[0]}
C {lab_pin.sym} 20 1690 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 20 1720 0 1 {name=l263 lab=vss}
C {lab_pin.sym} -20 1690 0 0 {name=l264 lab=q0_s}
C {devices/pfet_lvt.sym} 0 1800 0 0 {name=Np_q0_sk l=20e-9 nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l267 lab=q0_sk}
C {lab_pin.sym} -20 1800 0 0 {name=l268 lab=q[0]}
T {1 fin: keeper} 110 1790 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 1910 0 0 {name=Nn_q0_sk l=20e-9 nfin=1}
C {lab_pin.sym} 20 1880 0 1 {name=l269 lab=q0_sk}
C {lab_pin.sym} 20 1910 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 20 1940 0 1 {name=l271 lab=vss}
C {lab_pin.sym} -20 1910 0 0 {name=l272 lab=q[0]}
C {devices/nfet_lvt.sym} 0 2020 0 0 {name=Nn_q0_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 20 1990 0 1 {name=l273 lab=q0_s}
C {lab_pin.sym} 20 2020 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l275 lab=q0_sk}
C {lab_pin.sym} -20 2020 0 0 {name=l276 lab=ckb}
T {1 fin: keeper TG} 110 2010 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 2130 0 0 {name=Np_q0_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 20 2100 0 1 {name=l277 lab=q0_sk}
C {lab_pin.sym} 20 2130 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l279 lab=q0_s}
C {lab_pin.sym} -20 2130 0 0 {name=l280 lab=ck}
T {q[1] on the clk2 rise, master} 520 1460 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 560 1520 0 0 {name=Nn_q1_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 580 1490 0 1 {name=l281 lab=q1_m}
C {lab_pin.sym} 580 1520 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 580 1550 0 1 {name=l283 lab=o0}
C {lab_pin.sym} 540 1520 0 0 {name=l284 lab=ckb}
T {1 fin: master TG} 670 1510 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 1630 0 0 {name=Np_q1_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 580 1600 0 1 {name=l285 lab=o0}
C {lab_pin.sym} 580 1630 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 580 1660 0 1 {name=l287 lab=q1_m}
C {lab_pin.sym} 540 1630 0 0 {name=l288 lab=ck}
C {devices/pfet_lvt.sym} 560 1740 0 0 {name=Np_q1_mb l=20e-9 nfin=1}
C {lab_pin.sym} 580 1710 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 580 1740 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 580 1770 0 1 {name=l291 lab=q1_mb}
C {lab_pin.sym} 540 1740 0 0 {name=l292 lab=q1_m}
C {devices/nfet_lvt.sym} 560 1850 0 0 {name=Nn_q1_mb l=20e-9 nfin=1}
C {lab_pin.sym} 580 1820 0 1 {name=l293 lab=q1_mb}
C {lab_pin.sym} 580 1850 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 580 1880 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 540 1850 0 0 {name=l296 lab=q1_m}
C {devices/pfet_lvt.sym} 560 1960 0 0 {name=Np_q1_mk l=20e-9 nfin=1}
C {lab_pin.sym} 580 1930 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 580 1960 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 580 1990 0 1 {name=l299 lab=q1_mk}
C {lab_pin.sym} 540 1960 0 0 {name=l300 lab=q1_mb}
T {1 fin: keeper} 670 1950 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 2070 0 0 {name=Nn_q1_mk l=20e-9 nfin=1}
C {lab_pin.sym} 580 2040 0 1 {name=l301 lab=q1_mk}
C {lab_pin.sym} 580 2070 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 580 2100 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 540 2070 0 0 {name=l304 lab=q1_mb}
C {devices/nfet_lvt.sym} 560 2180 0 0 {name=Nn_q1_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 580 2150 0 1 {name=l305 lab=q1_m}
C {lab_pin.sym} 580 2180 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 580 2210 0 1 {name=l307 lab=q1_mk}
C {lab_pin.sym} 540 2180 0 0 {name=l308 lab=ck}
T {1 fin: keeper TG, no floating stack node} 670 2170 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 2290 0 0 {name=Np_q1_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 580 2260 0 1 {name=l309 lab=q1_mk}
C {lab_pin.sym} 580 2290 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 580 2320 0 1 {name=l311 lab=q1_m}
C {lab_pin.sym} 540 2290 0 0 {name=l312 lab=ckb}
T {q[1] on the clk2 rise, slave} 1080 1520 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1120 1580 0 0 {name=Nn_q1_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1550 0 1 {name=l313 lab=q1_s}
C {lab_pin.sym} 1140 1580 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1140 1610 0 1 {name=l315 lab=q1_mb}
C {lab_pin.sym} 1100 1580 0 0 {name=l316 lab=ck}
T {1 fin: slave TG} 1230 1570 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 1690 0 0 {name=Np_q1_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1660 0 1 {name=l317 lab=q1_mb}
C {lab_pin.sym} 1140 1690 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 1140 1720 0 1 {name=l319 lab=q1_s}
C {lab_pin.sym} 1100 1690 0 0 {name=l320 lab=ckb}
C {devices/pfet_lvt.sym} 1120 1800 0 0 {name=Np_q1_q l=20e-9 nfin=2}
C {lab_pin.sym} 1140 1770 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1140 1800 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 1140 1830 0 1 {name=l323 lab=q[1]}
C {lab_pin.sym} 1100 1800 0 0 {name=l324 lab=q1_s}
T {2 fins: drives the logic input} 1230 1790 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 1910 0 0 {name=Nn_q1_q l=20e-9 nfin=2}
C {lab_pin.sym} 1140 1880 0 1 {name=l325 lab=q[1]}
C {lab_pin.sym} 1140 1910 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 1140 1940 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1100 1910 0 0 {name=l328 lab=q1_s}
C {devices/pfet_lvt.sym} 1120 2020 0 0 {name=Np_q1_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 1990 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1140 2020 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1140 2050 0 1 {name=l331 lab=q1_sk}
C {lab_pin.sym} 1100 2020 0 0 {name=l332 lab=q[1]}
T {1 fin: keeper} 1230 2010 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 2130 0 0 {name=Nn_q1_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 2100 0 1 {name=l333 lab=q1_sk}
C {lab_pin.sym} 1140 2130 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 1140 2160 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1100 2130 0 0 {name=l336 lab=q[1]}
C {devices/nfet_lvt.sym} 1120 2240 0 0 {name=Nn_q1_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 2210 0 1 {name=l337 lab=q1_s}
C {lab_pin.sym} 1140 2240 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 1140 2270 0 1 {name=l339 lab=q1_sk}
C {lab_pin.sym} 1100 2240 0 0 {name=l340 lab=ckb}
T {1 fin: keeper TG} 1230 2230 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 2350 0 0 {name=Np_q1_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 2320 0 1 {name=l341 lab=q1_sk}
C {lab_pin.sym} 1140 2350 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 1140 2380 0 1 {name=l343 lab=q1_s}
C {lab_pin.sym} 1100 2350 0 0 {name=l344 lab=ck}
T {q[2] on the clk2 rise, master} 1640 1520 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1680 1580 0 0 {name=Nn_q2_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1550 0 1 {name=l345 lab=q2_m}
C {lab_pin.sym} 1700 1580 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 1700 1610 0 1 {name=l347 lab=de_dly}
C {lab_pin.sym} 1660 1580 0 0 {name=l348 lab=ckb}
T {1 fin: master TG} 1790 1570 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1680 1690 0 0 {name=Np_q2_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1660 0 1 {name=l349 lab=de_dly}
C {lab_pin.sym} 1700 1690 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 1700 1720 0 1 {name=l351 lab=q2_m}
C {lab_pin.sym} 1660 1690 0 0 {name=l352 lab=ck}
C {devices/pfet_lvt.sym} 1680 1800 0 0 {name=Np_q2_mb l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1770 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1700 1800 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 1700 1830 0 1 {name=l355 lab=q2_mb}
C {lab_pin.sym} 1660 1800 0 0 {name=l356 lab=q2_m}
C {devices/nfet_lvt.sym} 1680 1910 0 0 {name=Nn_q2_mb l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1880 0 1 {name=l357 lab=q2_mb}
C {lab_pin.sym} 1700 1910 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1700 1940 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1660 1910 0 0 {name=l360 lab=q2_m}
C {devices/pfet_lvt.sym} 1680 2020 0 0 {name=Np_q2_mk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 1990 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 1700 2020 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 1700 2050 0 1 {name=l363 lab=q2_mk}
C {lab_pin.sym} 1660 2020 0 0 {name=l364 lab=q2_mb}
T {1 fin: keeper} 1790 2010 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 2130 0 0 {name=Nn_q2_mk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 2100 0 1 {name=l365 lab=q2_mk}
C {lab_pin.sym} 1700 2130 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 1700 2160 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1660 2130 0 0 {name=l368 lab=q2_mb}
C {devices/nfet_lvt.sym} 1680 2240 0 0 {name=Nn_q2_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 2210 0 1 {name=l369 lab=q2_m}
C {lab_pin.sym} 1700 2240 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 1700 2270 0 1 {name=l371 lab=q2_mk}
C {lab_pin.sym} 1660 2240 0 0 {name=l372 lab=ck}
T {1 fin: keeper TG, no floating stack node} 1790 2230 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1680 2350 0 0 {name=Np_q2_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 1700 2320 0 1 {name=l373 lab=q2_mk}
C {lab_pin.sym} 1700 2350 0 1 {name=l374 lab=vdd}
C {lab_pin.sym} 1700 2380 0 1 {name=l375 lab=q2_m}
C {lab_pin.sym} 1660 2350 0 0 {name=l376 lab=ckb}
T {q[2] on the clk2 rise, slave} -40 2240 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 0 2300 0 0 {name=Nn_q2_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 20 2270 0 1 {name=l377 lab=q2_s}
C {lab_pin.sym} 20 2300 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 20 2330 0 1 {name=l379 lab=q2_mb}
C {lab_pin.sym} -20 2300 0 0 {name=l380 lab=ck}
T {1 fin: slave TG} 110 2290 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 2410 0 0 {name=Np_q2_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 20 2380 0 1 {name=l381 lab=q2_mb}
C {lab_pin.sym} 20 2410 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 20 2440 0 1 {name=l383 lab=q2_s}
C {lab_pin.sym} -20 2410 0 0 {name=l384 lab=ckb}
C {devices/pfet_lvt.sym} 0 2520 0 0 {name=Np_q2_q l=20e-9 nfin=2}
C {lab_pin.sym} 20 2490 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 20 2520 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 20 2550 0 1 {name=l387 lab=q[2]}
C {lab_pin.sym} -20 2520 0 0 {name=l388 lab=q2_s}
T {2 fins: drives the logic input} 110 2510 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 2630 0 0 {name=Nn_q2_q l=20e-9 nfin=2}
C {lab_pin.sym} 20 2600 0 1 {name=l389 lab=q[2]}
C {lab_pin.sym} 20 2630 0 1 {name=l390 lab=vss}
C {lab_pin.sym} 20 2660 0 1 {name=l391 lab=vss}
C {lab_pin.sym} -20 2630 0 0 {name=l392 lab=q2_s}
C {devices/pfet_lvt.sym} 0 2740 0 0 {name=Np_q2_sk l=20e-9 nfin=1}
C {lab_pin.sym} 20 2710 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 20 2740 0 1 {name=l394 lab=vdd}
C {lab_pin.sym} 20 2770 0 1 {name=l395 lab=q2_sk}
C {lab_pin.sym} -20 2740 0 0 {name=l396 lab=q[2]}
T {1 fin: keeper} 110 2730 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 2850 0 0 {name=Nn_q2_sk l=20e-9 nfin=1}
C {lab_pin.sym} 20 2820 0 1 {name=l397 lab=q2_sk}
C {lab_pin.sym} 20 2850 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l399 lab=vss}
C {lab_pin.sym} -20 2850 0 0 {name=l400 lab=q[2]}
C {devices/nfet_lvt.sym} 0 2960 0 0 {name=Nn_q2_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 20 2930 0 1 {name=l401 lab=q2_s}
C {lab_pin.sym} 20 2960 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 20 2990 0 1 {name=l403 lab=q2_sk}
C {lab_pin.sym} -20 2960 0 0 {name=l404 lab=ckb}
T {1 fin: keeper TG} 110 2950 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 3070 0 0 {name=Np_q2_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 20 3040 0 1 {name=l405 lab=q2_sk}
C {lab_pin.sym} 20 3070 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 20 3100 0 1 {name=l407 lab=q2_s}
C {lab_pin.sym} -20 3070 0 0 {name=l408 lab=ck}
T {q[3] on the clk2 rise, master} 520 2400 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 560 2460 0 0 {name=Nn_q3_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 580 2430 0 1 {name=l409 lab=q3_m}
C {lab_pin.sym} 580 2460 0 1 {name=l410 lab=vss}
C {lab_pin.sym} 580 2490 0 1 {name=l411 lab=do}
C {lab_pin.sym} 540 2460 0 0 {name=l412 lab=ckb}
T {1 fin: master TG} 670 2450 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 2570 0 0 {name=Np_q3_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 580 2540 0 1 {name=l413 lab=do}
C {lab_pin.sym} 580 2570 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 580 2600 0 1 {name=l415 lab=q3_m}
C {lab_pin.sym} 540 2570 0 0 {name=l416 lab=ck}
C {devices/pfet_lvt.sym} 560 2680 0 0 {name=Np_q3_mb l=20e-9 nfin=1}
C {lab_pin.sym} 580 2650 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 580 2680 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 580 2710 0 1 {name=l419 lab=q3_mb}
C {lab_pin.sym} 540 2680 0 0 {name=l420 lab=q3_m}
C {devices/nfet_lvt.sym} 560 2790 0 0 {name=Nn_q3_mb l=20e-9 nfin=1}
C {lab_pin.sym} 580 2760 0 1 {name=l421 lab=q3_mb}
C {lab_pin.sym} 580 2790 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 580 2820 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 540 2790 0 0 {name=l424 lab=q3_m}
C {devices/pfet_lvt.sym} 560 2900 0 0 {name=Np_q3_mk l=20e-9 nfin=1}
C {lab_pin.sym} 580 2870 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 580 2900 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 580 2930 0 1 {name=l427 lab=q3_mk}
C {lab_pin.sym} 540 2900 0 0 {name=l428 lab=q3_mb}
T {1 fin: keeper} 670 2890 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 3010 0 0 {name=Nn_q3_mk l=20e-9 nfin=1}
C {lab_pin.sym} 580 2980 0 1 {name=l429 lab=q3_mk}
C {lab_pin.sym} 580 3010 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 580 3040 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 540 3010 0 0 {name=l432 lab=q3_mb}
C {devices/nfet_lvt.sym} 560 3120 0 0 {name=Nn_q3_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 580 3090 0 1 {name=l433 lab=q3_m}
C {lab_pin.sym} 580 3120 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 580 3150 0 1 {name=l435 lab=q3_mk}
C {lab_pin.sym} 540 3120 0 0 {name=l436 lab=ck}
T {1 fin: keeper TG, no floating stack node} 670 3110 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 3230 0 0 {name=Np_q3_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 580 3200 0 1 {name=l437 lab=q3_mk}
C {lab_pin.sym} 580 3230 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 580 3260 0 1 {name=l439 lab=q3_m}
C {lab_pin.sym} 540 3230 0 0 {name=l440 lab=ckb}
T {q[3] on the clk2 rise, slave} 1080 2460 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1120 2520 0 0 {name=Nn_q3_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 2490 0 1 {name=l441 lab=q3_s}
C {lab_pin.sym} 1140 2520 0 1 {name=l442 lab=vss}
C {lab_pin.sym} 1140 2550 0 1 {name=l443 lab=q3_mb}
C {lab_pin.sym} 1100 2520 0 0 {name=l444 lab=ck}
T {1 fin: slave TG} 1230 2510 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 2630 0 0 {name=Np_q3_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 2600 0 1 {name=l445 lab=q3_mb}
C {lab_pin.sym} 1140 2630 0 1 {name=l446 lab=vdd}
C {lab_pin.sym} 1140 2660 0 1 {name=l447 lab=q3_s}
C {lab_pin.sym} 1100 2630 0 0 {name=l448 lab=ckb}
C {devices/pfet_lvt.sym} 1120 2740 0 0 {name=Np_q3_q l=20e-9 nfin=2}
C {lab_pin.sym} 1140 2710 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 1140 2740 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 1140 2770 0 1 {name=l451 lab=q[3]}
C {lab_pin.sym} 1100 2740 0 0 {name=l452 lab=q3_s}
T {2 fins: drives the logic input} 1230 2730 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 2850 0 0 {name=Nn_q3_q l=20e-9 nfin=2}
C {lab_pin.sym} 1140 2820 0 1 {name=l453 lab=q[3]}
C {lab_pin.sym} 1140 2850 0 1 {name=l454 lab=vss}
C {lab_pin.sym} 1140 2880 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 1100 2850 0 0 {name=l456 lab=q3_s}
C {devices/pfet_lvt.sym} 1120 2960 0 0 {name=Np_q3_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 2930 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 1140 2960 0 1 {name=l458 lab=vdd}
C {lab_pin.sym} 1140 2990 0 1 {name=l459 lab=q3_sk}
C {lab_pin.sym} 1100 2960 0 0 {name=l460 lab=q[3]}
T {1 fin: keeper} 1230 2950 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 3070 0 0 {name=Nn_q3_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 3040 0 1 {name=l461 lab=q3_sk}
C {lab_pin.sym} 1140 3070 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 1140 3100 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 1100 3070 0 0 {name=l464 lab=q[3]}
C {devices/nfet_lvt.sym} 1120 3180 0 0 {name=Nn_q3_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 3150 0 1 {name=l465 lab=q3_s}
C {lab_pin.sym} 1140 3180 0 1 {name=l466 lab=vss}
C {lab_pin.sym} 1140 3210 0 1 {name=l467 lab=q3_sk}
C {lab_pin.sym} 1100 3180 0 0 {name=l468 lab=ckb}
T {1 fin: keeper TG} 1230 3170 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 3290 0 0 {name=Np_q3_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 3260 0 1 {name=l469 lab=q3_sk}
C {lab_pin.sym} 1140 3290 0 1 {name=l470 lab=vdd}
C {lab_pin.sym} 1140 3320 0 1 {name=l471 lab=q3_s}
C {lab_pin.sym} 1100 3290 0 0 {name=l472 lab=ck}
T {wire loads and capacitors} -40 3460 0 0 0.25 0.25 {}
C {capa.sym} 0 3540 0 0 {name=Cw_de_d1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 3510 0 0 {name=l473 lab=de_d1}
C {lab_pin.sym} 0 3570 0 0 {name=l474 lab=vss}
C {capa.sym} 120 3540 0 0 {name=Cw_de_d2 value=\{cwire\} m=1}
C {lab_pin.sym} 120 3510 0 0 {name=l475 lab=de_d2}
C {lab_pin.sym} 120 3570 0 0 {name=l476 lab=vss}
C {capa.sym} 240 3540 0 0 {name=Cw_de_d3 value=\{cwire\} m=1}
C {lab_pin.sym} 240 3510 0 0 {name=l477 lab=de_d3}
C {lab_pin.sym} 240 3570 0 0 {name=l478 lab=vss}
C {capa.sym} 360 3540 0 0 {name=Cw_de_d4 value=\{cwire\} m=1}
C {lab_pin.sym} 360 3510 0 0 {name=l479 lab=de_d4}
C {lab_pin.sym} 360 3570 0 0 {name=l480 lab=vss}
C {capa.sym} 480 3540 0 0 {name=Cw_de_d5 value=\{cwire\} m=1}
C {lab_pin.sym} 480 3510 0 0 {name=l481 lab=de_d5}
C {lab_pin.sym} 480 3570 0 0 {name=l482 lab=vss}
C {capa.sym} 600 3540 0 0 {name=Cw_de_d6 value=\{cwire\} m=1}
C {lab_pin.sym} 600 3510 0 0 {name=l483 lab=de_d6}
C {lab_pin.sym} 600 3570 0 0 {name=l484 lab=vss}
C {capa.sym} 720 3540 0 0 {name=Cw_de_d7 value=\{cwire\} m=1}
C {lab_pin.sym} 720 3510 0 0 {name=l485 lab=de_d7}
C {lab_pin.sym} 720 3570 0 0 {name=l486 lab=vss}
C {capa.sym} 840 3540 0 0 {name=Cw_de_dly value=\{cwire\} m=1}
C {lab_pin.sym} 840 3510 0 0 {name=l487 lab=de_dly}
C {lab_pin.sym} 840 3570 0 0 {name=l488 lab=vss}
C {capa.sym} 960 3540 0 0 {name=Cw_e0_m value=\{cwire\} m=1}
C {lab_pin.sym} 960 3510 0 0 {name=l489 lab=e0_m}
C {lab_pin.sym} 960 3570 0 0 {name=l490 lab=vss}
C {capa.sym} 1080 3540 0 0 {name=Cw_e0_mb value=\{cwire\} m=1}
C {lab_pin.sym} 1080 3510 0 0 {name=l491 lab=e0_mb}
C {lab_pin.sym} 1080 3570 0 0 {name=l492 lab=vss}
C {capa.sym} 0 3670 0 0 {name=Cw_e0_mk value=\{cwire\} m=1}
C {lab_pin.sym} 0 3640 0 0 {name=l493 lab=e0_mk}
C {lab_pin.sym} 0 3700 0 0 {name=l494 lab=vss}
C {capa.sym} 120 3670 0 0 {name=Cw_e0_s value=\{cwire\} m=1}
C {lab_pin.sym} 120 3640 0 0 {name=l495 lab=e0_s}
C {lab_pin.sym} 120 3700 0 0 {name=l496 lab=vss}
C {capa.sym} 240 3670 0 0 {name=Cw_e0_sk value=\{cwire\} m=1}
C {lab_pin.sym} 240 3640 0 0 {name=l497 lab=e0_sk}
C {lab_pin.sym} 240 3700 0 0 {name=l498 lab=vss}
C {capa.sym} 360 3670 0 0 {name=Cw_e0 value=\{cwire\} m=1}
C {lab_pin.sym} 360 3640 0 0 {name=l499 lab=e0}
C {lab_pin.sym} 360 3700 0 0 {name=l500 lab=vss}
C {capa.sym} 480 3670 0 0 {name=Cw_o0_m value=\{cwire\} m=1}
C {lab_pin.sym} 480 3640 0 0 {name=l501 lab=o0_m}
C {lab_pin.sym} 480 3700 0 0 {name=l502 lab=vss}
C {capa.sym} 600 3670 0 0 {name=Cw_o0_mb value=\{cwire\} m=1}
C {lab_pin.sym} 600 3640 0 0 {name=l503 lab=o0_mb}
C {lab_pin.sym} 600 3700 0 0 {name=l504 lab=vss}
C {capa.sym} 720 3670 0 0 {name=Cw_o0_mk value=\{cwire\} m=1}
C {lab_pin.sym} 720 3640 0 0 {name=l505 lab=o0_mk}
C {lab_pin.sym} 720 3700 0 0 {name=l506 lab=vss}
C {capa.sym} 840 3670 0 0 {name=Cw_o0_s value=\{cwire\} m=1}
C {lab_pin.sym} 840 3640 0 0 {name=l507 lab=o0_s}
C {lab_pin.sym} 840 3700 0 0 {name=l508 lab=vss}
C {capa.sym} 960 3670 0 0 {name=Cw_o0_sk value=\{cwire\} m=1}
C {lab_pin.sym} 960 3640 0 0 {name=l509 lab=o0_sk}
C {lab_pin.sym} 960 3700 0 0 {name=l510 lab=vss}
C {capa.sym} 1080 3670 0 0 {name=Cw_o0 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 3640 0 0 {name=l511 lab=o0}
C {lab_pin.sym} 1080 3700 0 0 {name=l512 lab=vss}
C {capa.sym} 0 3800 0 0 {name=Cw_q0_m value=\{cwire\} m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l513 lab=q0_m}
C {lab_pin.sym} 0 3830 0 0 {name=l514 lab=vss}
C {capa.sym} 120 3800 0 0 {name=Cw_q0_mb value=\{cwire\} m=1}
C {lab_pin.sym} 120 3770 0 0 {name=l515 lab=q0_mb}
C {lab_pin.sym} 120 3830 0 0 {name=l516 lab=vss}
C {capa.sym} 240 3800 0 0 {name=Cw_q0_mk value=\{cwire\} m=1}
C {lab_pin.sym} 240 3770 0 0 {name=l517 lab=q0_mk}
C {lab_pin.sym} 240 3830 0 0 {name=l518 lab=vss}
C {capa.sym} 360 3800 0 0 {name=Cw_q0_s value=\{cwire\} m=1}
C {lab_pin.sym} 360 3770 0 0 {name=l519 lab=q0_s}
C {lab_pin.sym} 360 3830 0 0 {name=l520 lab=vss}
C {capa.sym} 480 3800 0 0 {name=Cw_q0_sk value=\{cwire\} m=1}
C {lab_pin.sym} 480 3770 0 0 {name=l521 lab=q0_sk}
C {lab_pin.sym} 480 3830 0 0 {name=l522 lab=vss}
C {capa.sym} 600 3800 0 0 {name=Cw_q_0 value=\{cwire\} m=1}
C {lab_pin.sym} 600 3770 0 0 {name=l523 lab=q[0]}
C {lab_pin.sym} 600 3830 0 0 {name=l524 lab=vss}
C {capa.sym} 720 3800 0 0 {name=Cw_q1_m value=\{cwire\} m=1}
C {lab_pin.sym} 720 3770 0 0 {name=l525 lab=q1_m}
C {lab_pin.sym} 720 3830 0 0 {name=l526 lab=vss}
C {capa.sym} 840 3800 0 0 {name=Cw_q1_mb value=\{cwire\} m=1}
C {lab_pin.sym} 840 3770 0 0 {name=l527 lab=q1_mb}
C {lab_pin.sym} 840 3830 0 0 {name=l528 lab=vss}
C {capa.sym} 960 3800 0 0 {name=Cw_q1_mk value=\{cwire\} m=1}
C {lab_pin.sym} 960 3770 0 0 {name=l529 lab=q1_mk}
C {lab_pin.sym} 960 3830 0 0 {name=l530 lab=vss}
C {capa.sym} 1080 3800 0 0 {name=Cw_q1_s value=\{cwire\} m=1}
C {lab_pin.sym} 1080 3770 0 0 {name=l531 lab=q1_s}
C {lab_pin.sym} 1080 3830 0 0 {name=l532 lab=vss}
C {capa.sym} 0 3930 0 0 {name=Cw_q1_sk value=\{cwire\} m=1}
C {lab_pin.sym} 0 3900 0 0 {name=l533 lab=q1_sk}
C {lab_pin.sym} 0 3960 0 0 {name=l534 lab=vss}
C {capa.sym} 120 3930 0 0 {name=Cw_q_1 value=\{cwire\} m=1}
C {lab_pin.sym} 120 3900 0 0 {name=l535 lab=q[1]}
C {lab_pin.sym} 120 3960 0 0 {name=l536 lab=vss}
C {capa.sym} 240 3930 0 0 {name=Cw_q2_m value=\{cwire\} m=1}
C {lab_pin.sym} 240 3900 0 0 {name=l537 lab=q2_m}
C {lab_pin.sym} 240 3960 0 0 {name=l538 lab=vss}
C {capa.sym} 360 3930 0 0 {name=Cw_q2_mb value=\{cwire\} m=1}
C {lab_pin.sym} 360 3900 0 0 {name=l539 lab=q2_mb}
C {lab_pin.sym} 360 3960 0 0 {name=l540 lab=vss}
C {capa.sym} 480 3930 0 0 {name=Cw_q2_mk value=\{cwire\} m=1}
C {lab_pin.sym} 480 3900 0 0 {name=l541 lab=q2_mk}
C {lab_pin.sym} 480 3960 0 0 {name=l542 lab=vss}
C {capa.sym} 600 3930 0 0 {name=Cw_q2_s value=\{cwire\} m=1}
C {lab_pin.sym} 600 3900 0 0 {name=l543 lab=q2_s}
C {lab_pin.sym} 600 3960 0 0 {name=l544 lab=vss}
C {capa.sym} 720 3930 0 0 {name=Cw_q2_sk value=\{cwire\} m=1}
C {lab_pin.sym} 720 3900 0 0 {name=l545 lab=q2_sk}
C {lab_pin.sym} 720 3960 0 0 {name=l546 lab=vss}
C {capa.sym} 840 3930 0 0 {name=Cw_q_2 value=\{cwire\} m=1}
C {lab_pin.sym} 840 3900 0 0 {name=l547 lab=q[2]}
C {lab_pin.sym} 840 3960 0 0 {name=l548 lab=vss}
C {capa.sym} 960 3930 0 0 {name=Cw_q3_m value=\{cwire\} m=1}
C {lab_pin.sym} 960 3900 0 0 {name=l549 lab=q3_m}
C {lab_pin.sym} 960 3960 0 0 {name=l550 lab=vss}
C {capa.sym} 1080 3930 0 0 {name=Cw_q3_mb value=\{cwire\} m=1}
C {lab_pin.sym} 1080 3900 0 0 {name=l551 lab=q3_mb}
C {lab_pin.sym} 1080 3960 0 0 {name=l552 lab=vss}
C {capa.sym} 0 4060 0 0 {name=Cw_q3_mk value=\{cwire\} m=1}
C {lab_pin.sym} 0 4030 0 0 {name=l553 lab=q3_mk}
C {lab_pin.sym} 0 4090 0 0 {name=l554 lab=vss}
C {capa.sym} 120 4060 0 0 {name=Cw_q3_s value=\{cwire\} m=1}
C {lab_pin.sym} 120 4030 0 0 {name=l555 lab=q3_s}
C {lab_pin.sym} 120 4090 0 0 {name=l556 lab=vss}
C {capa.sym} 240 4060 0 0 {name=Cw_q3_sk value=\{cwire\} m=1}
C {lab_pin.sym} 240 4030 0 0 {name=l557 lab=q3_sk}
C {lab_pin.sym} 240 4090 0 0 {name=l558 lab=vss}
C {capa.sym} 360 4060 0 0 {name=Cw_q_3 value=\{cwire\} m=1}
C {lab_pin.sym} 360 4030 0 0 {name=l559 lab=q[3]}
C {lab_pin.sym} 360 4090 0 0 {name=l560 lab=vss}
C {capa.sym} 480 4060 0 0 {name=Cw_ckb value=\{cwire\} m=1}
C {lab_pin.sym} 480 4030 0 0 {name=l561 lab=ckb}
C {lab_pin.sym} 480 4090 0 0 {name=l562 lab=vss}
C {capa.sym} 600 4060 0 0 {name=Cw_ck value=\{cwire\} m=1}
C {lab_pin.sym} 600 4030 0 0 {name=l563 lab=ck}
C {lab_pin.sym} 600 4090 0 0 {name=l564 lab=vss}
C {capa.sym} 720 4060 0 0 {name=Cw_rclk value=\{cwire\} m=1}
C {lab_pin.sym} 720 4030 0 0 {name=l565 lab=rclk}
C {lab_pin.sym} 720 4090 0 0 {name=l566 lab=vss}
T {de is delayed because it changes just after clk2 moves.} -40 4230 0 0 0.25 0.25 {}
T {div2 must take the clk of the sampler that drives de.} -40 4260 0 0 0.25 0.25 {}
