v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2.sch : Static divide-by-two with asynchronous reset} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -270 0 0 {name=p_rst lab=rst}
C {opin.sym} -400 -240 0 0 {name=p_clk2 lab=clk2}
C {iopin.sym} -400 -210 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p_vss lab=vss}
T {clock and reset inverters} -40 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Np_ckb l=20e-9 nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=clk}
T {2 fins: local inverted clock} 110 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 -190 0 0 {name=Nn_ckb l=20e-9 nfin=2}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -190 0 0 {name=l8 lab=clk}
C {devices/pfet_lvt.sym} 0 -80 0 0 {name=Np_rstb l=20e-9 nfin=1}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=rstb}
C {lab_pin.sym} -20 -80 0 0 {name=l12 lab=rst}
T {1 fin: reset is not timed} 110 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 30 0 0 {name=Nn_rstb l=20e-9 nfin=1}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=rstb}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 30 0 0 {name=l16 lab=rst}
T {master, NOR clears while rst} 520 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 560 -300 0 0 {name=Nn_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 580 -330 0 1 {name=l17 lab=mst}
C {lab_pin.sym} 580 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 580 -270 0 1 {name=l19 lab=next}
C {lab_pin.sym} 540 -300 0 0 {name=l20 lab=ckb}
T {1 fin: TG, open while clk low} 670 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 -190 0 0 {name=Np_tgm l=20e-9 nfin=1}
C {lab_pin.sym} 580 -220 0 1 {name=l21 lab=next}
C {lab_pin.sym} 580 -190 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 580 -160 0 1 {name=l23 lab=mst}
C {lab_pin.sym} 540 -190 0 0 {name=l24 lab=clk}
C {devices/pfet_lvt.sym} 560 -80 0 0 {name=Np_mnor_a l=20e-9 nfin=2}
C {lab_pin.sym} 580 -110 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -80 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 580 -50 0 1 {name=l27 lab=mnor_mid}
C {lab_pin.sym} 540 -80 0 0 {name=l28 lab=mst}
T {2 fins: series NOR pull-up} 670 -90 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 30 0 0 {name=Np_mnor_r l=20e-9 nfin=2}
C {lab_pin.sym} 580 0 0 1 {name=l29 lab=mnor_mid}
C {lab_pin.sym} 580 30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 580 60 0 1 {name=l31 lab=mst_b}
C {lab_pin.sym} 540 30 0 0 {name=l32 lab=rst}
C {devices/nfet_lvt.sym} 560 140 0 0 {name=Nn_mnor_a l=20e-9 nfin=1}
C {lab_pin.sym} 580 110 0 1 {name=l33 lab=mst_b}
C {lab_pin.sym} 580 140 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 580 170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=mst}
C {devices/nfet_lvt.sym} 560 250 0 0 {name=Nn_mnor_r l=20e-9 nfin=1}
C {lab_pin.sym} 580 220 0 1 {name=l37 lab=mst_b}
C {lab_pin.sym} 580 250 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 580 280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l40 lab=rst}
C {devices/pfet_lvt.sym} 560 360 0 0 {name=Np_mk l=20e-9 nfin=1}
C {lab_pin.sym} 580 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 360 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 580 390 0 1 {name=l43 lab=mst_k}
C {lab_pin.sym} 540 360 0 0 {name=l44 lab=mst_b}
T {1 fin: keeper} 670 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 470 0 0 {name=Nn_mk l=20e-9 nfin=1}
C {lab_pin.sym} 580 440 0 1 {name=l45 lab=mst_k}
C {lab_pin.sym} 580 470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 580 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 470 0 0 {name=l48 lab=mst_b}
C {devices/nfet_lvt.sym} 560 580 0 0 {name=Nn_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 580 550 0 1 {name=l49 lab=mst}
C {lab_pin.sym} 580 580 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 580 610 0 1 {name=l51 lab=mst_k}
C {lab_pin.sym} 540 580 0 0 {name=l52 lab=clk}
T {1 fin: keeper TG, open while clk high} 670 570 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 690 0 0 {name=Np_tgmk l=20e-9 nfin=1}
C {lab_pin.sym} 580 660 0 1 {name=l53 lab=mst_k}
C {lab_pin.sym} 580 690 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 580 720 0 1 {name=l55 lab=mst}
C {lab_pin.sym} 540 690 0 0 {name=l56 lab=ckb}
T {slave, NAND clears while rst} 1080 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1120 -300 0 0 {name=Nn_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 -330 0 1 {name=l57 lab=slv}
C {lab_pin.sym} 1140 -300 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1140 -270 0 1 {name=l59 lab=mst_b}
C {lab_pin.sym} 1100 -300 0 0 {name=l60 lab=clk}
T {1 fin: TG, open while clk high} 1230 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 -190 0 0 {name=Np_tgs l=20e-9 nfin=1}
C {lab_pin.sym} 1140 -220 0 1 {name=l61 lab=mst_b}
C {lab_pin.sym} 1140 -190 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 -160 0 1 {name=l63 lab=slv}
C {lab_pin.sym} 1100 -190 0 0 {name=l64 lab=ckb}
C {devices/pfet_lvt.sym} 1120 -80 0 0 {name=Np_snand_a l=20e-9 nfin=1}
C {lab_pin.sym} 1140 -110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1140 -80 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1140 -50 0 1 {name=l67 lab=slv_b}
C {lab_pin.sym} 1100 -80 0 0 {name=l68 lab=slv}
C {devices/pfet_lvt.sym} 1120 30 0 0 {name=Np_snand_r l=20e-9 nfin=1}
C {lab_pin.sym} 1140 0 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1140 60 0 1 {name=l71 lab=slv_b}
C {lab_pin.sym} 1100 30 0 0 {name=l72 lab=rstb}
C {devices/nfet_lvt.sym} 1120 140 0 0 {name=Nn_snand_a l=20e-9 nfin=2}
C {lab_pin.sym} 1140 110 0 1 {name=l73 lab=slv_b}
C {lab_pin.sym} 1140 140 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1140 170 0 1 {name=l75 lab=snand_mid}
C {lab_pin.sym} 1100 140 0 0 {name=l76 lab=slv}
T {2 fins: series NAND pull-down} 1230 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 250 0 0 {name=Nn_snand_r l=20e-9 nfin=2}
C {lab_pin.sym} 1140 220 0 1 {name=l77 lab=snand_mid}
C {lab_pin.sym} 1140 250 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1140 280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 250 0 0 {name=l80 lab=rstb}
C {devices/pfet_lvt.sym} 1120 360 0 0 {name=Np_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1140 360 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1140 390 0 1 {name=l83 lab=slv_k}
C {lab_pin.sym} 1100 360 0 0 {name=l84 lab=slv_b}
T {1 fin: keeper} 1230 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 470 0 0 {name=Nn_sk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 440 0 1 {name=l85 lab=slv_k}
C {lab_pin.sym} 1140 470 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1140 500 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1100 470 0 0 {name=l88 lab=slv_b}
C {devices/nfet_lvt.sym} 1120 580 0 0 {name=Nn_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 550 0 1 {name=l89 lab=slv}
C {lab_pin.sym} 1140 580 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1140 610 0 1 {name=l91 lab=slv_k}
C {lab_pin.sym} 1100 580 0 0 {name=l92 lab=ckb}
T {1 fin: keeper TG, open while clk low} 1230 570 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 690 0 0 {name=Np_tgsk l=20e-9 nfin=1}
C {lab_pin.sym} 1140 660 0 1 {name=l93 lab=slv_k}
C {lab_pin.sym} 1140 690 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1140 720 0 1 {name=l95 lab=slv}
C {lab_pin.sym} 1100 690 0 0 {name=l96 lab=clk}
T {toggle feedback and output} 1640 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 1680 -300 0 0 {name=Np_next l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1700 -300 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1700 -270 0 1 {name=l99 lab=next}
C {lab_pin.sym} 1660 -300 0 0 {name=l100 lab=slv_b}
T {1 fin: feedback, free of the output load} 1790 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 -190 0 0 {name=Nn_next l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -220 0 1 {name=l101 lab=next}
C {lab_pin.sym} 1700 -190 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1700 -160 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1660 -190 0 0 {name=l104 lab=slv_b}
C {devices/pfet_lvt.sym} 1680 -80 0 0 {name=Np_clk2 l=20e-9 nfin=4}
C {lab_pin.sym} 1700 -110 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1700 -80 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1700 -50 0 1 {name=l107 lab=clk2}
C {lab_pin.sym} 1660 -80 0 0 {name=l108 lab=slv_b}
T {4 fins: drives demux2 clock input} 1790 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 30 0 0 {name=Nn_clk2 l=20e-9 nfin=3}
C {lab_pin.sym} 1700 0 0 1 {name=l109 lab=clk2}
C {lab_pin.sym} 1700 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1700 60 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1660 30 0 0 {name=l112 lab=slv_b}
T {wire loads and capacitors} -40 860 0 0 0.25 0.25 {}
C {capa.sym} 0 940 0 0 {name=Cw_ckb value=\{cwire\} m=1}
C {lab_pin.sym} 0 910 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 0 970 0 0 {name=l114 lab=vss}
C {capa.sym} 120 940 0 0 {name=Cw_rstb value=\{cwire\} m=1}
C {lab_pin.sym} 120 910 0 0 {name=l115 lab=rstb}
C {lab_pin.sym} 120 970 0 0 {name=l116 lab=vss}
C {capa.sym} 240 940 0 0 {name=Cw_mst value=\{cwire\} m=1}
C {lab_pin.sym} 240 910 0 0 {name=l117 lab=mst}
C {lab_pin.sym} 240 970 0 0 {name=l118 lab=vss}
C {capa.sym} 360 940 0 0 {name=Cw_mnor_mid value=\{cwire\} m=1}
C {lab_pin.sym} 360 910 0 0 {name=l119 lab=mnor_mid}
C {lab_pin.sym} 360 970 0 0 {name=l120 lab=vss}
C {capa.sym} 480 940 0 0 {name=Cw_mst_b value=\{cwire\} m=1}
C {lab_pin.sym} 480 910 0 0 {name=l121 lab=mst_b}
C {lab_pin.sym} 480 970 0 0 {name=l122 lab=vss}
C {capa.sym} 600 940 0 0 {name=Cw_mst_k value=\{cwire\} m=1}
C {lab_pin.sym} 600 910 0 0 {name=l123 lab=mst_k}
C {lab_pin.sym} 600 970 0 0 {name=l124 lab=vss}
C {capa.sym} 720 940 0 0 {name=Cw_slv value=\{cwire\} m=1}
C {lab_pin.sym} 720 910 0 0 {name=l125 lab=slv}
C {lab_pin.sym} 720 970 0 0 {name=l126 lab=vss}
C {capa.sym} 840 940 0 0 {name=Cw_slv_b value=\{cwire\} m=1}
C {lab_pin.sym} 840 910 0 0 {name=l127 lab=slv_b}
C {lab_pin.sym} 840 970 0 0 {name=l128 lab=vss}
C {capa.sym} 960 940 0 0 {name=Cw_snand_mid value=\{cwire\} m=1}
C {lab_pin.sym} 960 910 0 0 {name=l129 lab=snand_mid}
C {lab_pin.sym} 960 970 0 0 {name=l130 lab=vss}
C {capa.sym} 1080 940 0 0 {name=Cw_slv_k value=\{cwire\} m=1}
C {lab_pin.sym} 1080 910 0 0 {name=l131 lab=slv_k}
C {lab_pin.sym} 1080 970 0 0 {name=l132 lab=vss}
C {capa.sym} 0 1070 0 0 {name=Cw_next value=\{cwire\} m=1}
C {lab_pin.sym} 0 1040 0 0 {name=l133 lab=next}
C {lab_pin.sym} 0 1100 0 0 {name=l134 lab=vss}
C {capa.sym} 120 1070 0 0 {name=Cw_clk2 value=\{cwire\} m=1}
C {lab_pin.sym} 120 1040 0 0 {name=l135 lab=clk2}
C {lab_pin.sym} 120 1100 0 0 {name=l136 lab=vss}
