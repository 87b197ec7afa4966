v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_comp.sch : SEN receiver comparator, PMOS input, trimmed} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p_vcal lab=vcal}
C {ipin.sym} -400 -210 0 0 {name=p_cal lab=cal}
C {ipin.sym} -400 -180 0 0 {name=p_trim lab=trim[5:0]}
C {opin.sym} -400 -150 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -120 0 0 {name=p_outn lab=outn}
C {iopin.sym} -400 -90 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p_vss lab=vss}
T {calibration control} -40 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Np_calb l=20e-9 nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=calb}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=cal}
T {2 fins: static control} 110 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 -190 0 0 {name=Nn_calb l=20e-9 nfin=1}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=calb}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -190 0 0 {name=l8 lab=cal}
T {1 fin: static control} 110 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 -80 0 0 {name=Np_cali l=20e-9 nfin=2}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=cali}
C {lab_pin.sym} -20 -80 0 0 {name=l12 lab=calb}
T {2 fins: static control} 110 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 30 0 0 {name=Nn_cali l=20e-9 nfin=1}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=cali}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 30 0 0 {name=l16 lab=calb}
T {1 fin: static control} 110 20 0 0 0.2 0.2 {}
T {input switches} -40 140 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 0 200 0 0 {name=Nn_ser_p l=20e-9 nfin=32}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=gp}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=calb}
T {32 fins: 0.25 kohm, 1 ps into the gate, 2 fF on the pad} 110 190 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 310 0 0 {name=Nn_ser_n l=20e-9 nfin=32}
C {lab_pin.sym} 20 280 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 20 310 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l23 lab=gn}
C {lab_pin.sym} -20 310 0 0 {name=l24 lab=calb}
T {matches Nn_ser_p, balanced gate RC} 110 300 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 420 0 0 {name=Nn_cal_p l=20e-9 nfin=4}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=gp}
C {lab_pin.sym} 20 420 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=vcal}
C {lab_pin.sym} -20 420 0 0 {name=l28 lab=cali}
T {4 fins: holds vcal, off below 0 V gate drive} 110 410 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 530 0 0 {name=Nn_cal_n l=20e-9 nfin=4}
C {lab_pin.sym} 20 500 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 20 530 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l31 lab=vcal}
C {lab_pin.sym} -20 530 0 0 {name=l32 lab=cali}
T {matches Nn_cal_p} 110 520 0 0 0.2 0.2 {}
T {bias} 680 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 720 -300 0 0 {name=Np_bias l=20e-9 nfin=40}
C {lab_pin.sym} 740 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 -300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 740 -270 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 700 -300 0 0 {name=l36 lab=vb}
T {40 fins: 1 uA per fin, weak inversion like the tail} 830 -310 0 0 0.2 0.2 {}
C {res.sym} 740 -190 0 0 {name=Rb value=\{9000*rscale\} m=1}
C {lab_pin.sym} 740 -220 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 740 -160 0 0 {name=l38 lab=vss}
T {(vdd - vsg)/Rb sets the tail, CM tracks RL} 770 -200 0 0 0.2 0.2 {}
C {capa.sym} 740 -80 0 0 {name=Cvb value=\{1e-13*cscale\} m=1}
C {lab_pin.sym} 740 -110 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 -50 0 0 {name=l40 lab=vb}
T {holds vb against tail kickback} 770 -90 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 720 30 0 0 {name=Np_sink l=20e-9 nfin=25}
C {lab_pin.sym} 740 0 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 740 60 0 1 {name=l43 lab=vrep}
C {lab_pin.sym} 700 30 0 0 {name=l44 lab=vb}
T {25 fins: 20 uA reference for the sinks} 830 20 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 720 140 0 0 {name=Np_replica l=20e-9 nfin=4}
C {lab_pin.sym} 740 110 0 1 {name=l45 lab=vrep}
C {lab_pin.sym} 740 140 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 740 170 0 1 {name=l47 lab=vn}
C {lab_pin.sym} 700 140 0 0 {name=l48 lab=gn}
T {4 fins: copies cs, so the sinks follow the tail} 830 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 720 250 0 0 {name=Nn_sink l=20e-9 nfin=20}
C {lab_pin.sym} 740 220 0 1 {name=l49 lab=vn}
C {lab_pin.sym} 740 250 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 740 280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 700 250 0 0 {name=l52 lab=vn}
T {20 fins: 1 uA per fin, sets the trim unit} 830 240 0 0 0.2 0.2 {}
C {capa.sym} 740 360 0 0 {name=Cvn value=\{1e-13*cscale\} m=1}
C {lab_pin.sym} 740 330 0 0 {name=l53 lab=vn}
C {lab_pin.sym} 740 390 0 0 {name=l54 lab=vss}
T {holds vn against summation node swing} 770 350 0 0 0.2 0.2 {}
T {tail and input pair} 1400 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 1440 -300 0 0 {name=Np_tail l=20e-9 nfin=600}
C {lab_pin.sym} 1460 -330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1460 -300 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1460 -270 0 1 {name=l57 lab=cs}
C {lab_pin.sym} 1420 -300 0 0 {name=l58 lab=vb}
T {600 fins: 0.64 mA at 1 uA a fin, 0.1 V headroom at ss_cold} 1550 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1440 -190 0 0 {name=Np_inp l=20e-9 nfin=64}
C {lab_pin.sym} 1460 -220 0 1 {name=l59 lab=cs}
C {lab_pin.sym} 1460 -190 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1460 -160 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 1420 -190 0 0 {name=l62 lab=gp}
T {64 fins: stays in saturation at 0.13 V input, 2.7 mV pair sigma} 1550 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1440 -80 0 0 {name=Np_inn l=20e-9 nfin=64}
C {lab_pin.sym} 1460 -110 0 1 {name=l63 lab=cs}
C {lab_pin.sym} 1460 -80 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1460 -50 0 1 {name=l65 lab=sb}
C {lab_pin.sym} 1420 -80 0 0 {name=l66 lab=gn}
T {matches Np_inp} 1550 -90 0 0 0.2 0.2 {}
T {feedback pair and loads} 2120 -360 0 0 0.25 0.25 {}
T {series summation node after Positive Feedback GaAs Comparators for SDH/SONET Applications,} 2120 260 0 0 0.2 0.2 {}
T {section Series Summation Node Topology, equations (6) and (7): Rx sets the loop gain} 2120 290 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2160 -300 0 0 {name=Np_fbn l=20e-9 nfin=48}
C {lab_pin.sym} 2180 -330 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 2180 -300 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2180 -270 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 2140 -300 0 0 {name=l70 lab=outp}
T {48 fins: weak inversion, gate load vs loop gain} 2270 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2160 -190 0 0 {name=Np_fbp l=20e-9 nfin=48}
C {lab_pin.sym} 2180 -220 0 1 {name=l71 lab=sb}
C {lab_pin.sym} 2180 -190 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2180 -160 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 2140 -190 0 0 {name=l74 lab=outn}
T {matches Np_fbn} 2270 -200 0 0 0.2 0.2 {}
C {res.sym} 2180 -80 0 0 {name=Rx value=\{3600*rscale\} m=1}
C {lab_pin.sym} 2180 -110 0 0 {name=l75 lab=sa}
C {lab_pin.sym} 2180 -50 0 0 {name=l76 lab=sb}
T {loop gain below one at every corner above 0.115 V input} 2210 -90 0 0 0.2 0.2 {}
C {res.sym} 2180 30 0 0 {name=Rl_n value=\{920*rscale\} m=1}
C {lab_pin.sym} 2180 0 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 2180 60 0 0 {name=l78 lab=vss}
T {output CM 0.1 V at tt} 2210 20 0 0 0.2 0.2 {}
C {res.sym} 2180 140 0 0 {name=Rl_p value=\{920*rscale\} m=1}
C {lab_pin.sym} 2180 110 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 2180 170 0 0 {name=l80 lab=vss}
T {matches Rl_n} 2210 130 0 0 0.2 0.2 {}
T {summation node sinks} 2840 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 2880 -300 0 0 {name=Nn_sink_a l=20e-9 nfin=118}
C {lab_pin.sym} 2900 -330 0 1 {name=l81 lab=sa}
C {lab_pin.sym} 2900 -300 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2900 -270 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2860 -300 0 0 {name=l84 lab=vn}
T {118 fins: half the input current bypasses the loads} 2990 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2880 -190 0 0 {name=Nn_sink_b l=20e-9 nfin=118}
C {lab_pin.sym} 2900 -220 0 1 {name=l85 lab=sb}
C {lab_pin.sym} 2900 -190 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2900 -160 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2860 -190 0 0 {name=l88 lab=vn}
T {matches Nn_sink_a} 2990 -200 0 0 0.2 0.2 {}
T {trim DAC, positive codes sink from sb} 3560 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 3600 -300 0 0 {name=Nn_unit0 l=20e-9 nfin=1}
C {lab_pin.sym} 3620 -330 0 1 {name=l89 lab=u0}
C {lab_pin.sym} 3620 -300 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 3620 -270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3580 -300 0 0 {name=l92 lab=vn}
T {1 fin: weight 1} 3710 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 -190 0 0 {name=Nn_unit1 l=20e-9 nfin=2}
C {lab_pin.sym} 3620 -220 0 1 {name=l93 lab=u1}
C {lab_pin.sym} 3620 -190 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3620 -160 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3580 -190 0 0 {name=l96 lab=vn}
T {2 fins: weight 2} 3710 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 -80 0 0 {name=Nn_unit2 l=20e-9 nfin=4}
C {lab_pin.sym} 3620 -110 0 1 {name=l97 lab=u2}
C {lab_pin.sym} 3620 -80 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3620 -50 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3580 -80 0 0 {name=l100 lab=vn}
T {4 fins: weight 4} 3710 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 30 0 0 {name=Nn_unit3 l=20e-9 nfin=8}
C {lab_pin.sym} 3620 0 0 1 {name=l101 lab=u3}
C {lab_pin.sym} 3620 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3620 60 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3580 30 0 0 {name=l104 lab=vn}
T {8 fins: weight 8} 3710 20 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 140 0 0 {name=Nn_unit4 l=20e-9 nfin=16}
C {lab_pin.sym} 3620 110 0 1 {name=l105 lab=u4}
C {lab_pin.sym} 3620 140 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3620 170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3580 140 0 0 {name=l108 lab=vn}
T {16 fins: weight 16} 3710 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 250 0 0 {name=Nn_unit5 l=20e-9 nfin=32}
C {lab_pin.sym} 3620 220 0 1 {name=l109 lab=u5}
C {lab_pin.sym} 3620 250 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3620 280 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3580 250 0 0 {name=l112 lab=vn}
T {32 fins: weight -32} 3710 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 360 0 0 {name=Nn_unit_dummy l=20e-9 nfin=1}
C {lab_pin.sym} 3620 330 0 1 {name=l113 lab=udummy}
C {lab_pin.sym} 3620 360 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 3620 390 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3580 360 0 0 {name=l116 lab=vn}
T {1 fin: centres code 0} 3710 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 470 0 0 {name=Nn_steer_dummy l=20e-9 nfin=1}
C {lab_pin.sym} 3620 440 0 1 {name=l117 lab=sa}
C {lab_pin.sym} 3620 470 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 3620 500 0 1 {name=l119 lab=udummy}
C {lab_pin.sym} 3580 470 0 0 {name=l120 lab=vdd}
T {always on, matches the LSB switch} 3710 460 0 0 0.2 0.2 {}
T {steering switches} 4280 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 4320 -300 0 0 {name=Nn_steer0_b l=20e-9 nfin=1}
C {lab_pin.sym} 4340 -330 0 1 {name=l121 lab=sb}
C {lab_pin.sym} 4340 -300 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 4340 -270 0 1 {name=l123 lab=u0}
C {lab_pin.sym} 4300 -300 0 0 {name=l124 lab=trim[0]}
T {1 fin: bit 0 set, sink from sb} 4430 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 -190 0 0 {name=Nn_steer0_a l=20e-9 nfin=1}
C {lab_pin.sym} 4340 -220 0 1 {name=l125 lab=sa}
C {lab_pin.sym} 4340 -190 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 4340 -160 0 1 {name=l127 lab=u0}
C {lab_pin.sym} 4300 -190 0 0 {name=l128 lab=trimb0}
T {matches Nn_steer0_b} 4430 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 -80 0 0 {name=Nn_steer1_b l=20e-9 nfin=1}
C {lab_pin.sym} 4340 -110 0 1 {name=l129 lab=sb}
C {lab_pin.sym} 4340 -80 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 4340 -50 0 1 {name=l131 lab=u1}
C {lab_pin.sym} 4300 -80 0 0 {name=l132 lab=trim[1]}
T {1 fin: bit 1 set, sink from sb} 4430 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 30 0 0 {name=Nn_steer1_a l=20e-9 nfin=1}
C {lab_pin.sym} 4340 0 0 1 {name=l133 lab=sa}
C {lab_pin.sym} 4340 30 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 4340 60 0 1 {name=l135 lab=u1}
C {lab_pin.sym} 4300 30 0 0 {name=l136 lab=trimb1}
T {matches Nn_steer1_b} 4430 20 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 140 0 0 {name=Nn_steer2_b l=20e-9 nfin=2}
C {lab_pin.sym} 4340 110 0 1 {name=l137 lab=sb}
C {lab_pin.sym} 4340 140 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 4340 170 0 1 {name=l139 lab=u2}
C {lab_pin.sym} 4300 140 0 0 {name=l140 lab=trim[2]}
T {2 fins: bit 2 set, sink from sb} 4430 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 250 0 0 {name=Nn_steer2_a l=20e-9 nfin=2}
C {lab_pin.sym} 4340 220 0 1 {name=l141 lab=sa}
C {lab_pin.sym} 4340 250 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 4340 280 0 1 {name=l143 lab=u2}
C {lab_pin.sym} 4300 250 0 0 {name=l144 lab=trimb2}
T {matches Nn_steer2_b} 4430 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 360 0 0 {name=Nn_steer3_b l=20e-9 nfin=4}
C {lab_pin.sym} 4340 330 0 1 {name=l145 lab=sb}
C {lab_pin.sym} 4340 360 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 4340 390 0 1 {name=l147 lab=u3}
C {lab_pin.sym} 4300 360 0 0 {name=l148 lab=trim[3]}
T {4 fins: bit 3 set, sink from sb} 4430 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 470 0 0 {name=Nn_steer3_a l=20e-9 nfin=4}
C {lab_pin.sym} 4340 440 0 1 {name=l149 lab=sa}
C {lab_pin.sym} 4340 470 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 4340 500 0 1 {name=l151 lab=u3}
C {lab_pin.sym} 4300 470 0 0 {name=l152 lab=trimb3}
T {matches Nn_steer3_b} 4430 460 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 580 0 0 {name=Nn_steer4_b l=20e-9 nfin=8}
C {lab_pin.sym} 4340 550 0 1 {name=l153 lab=sb}
C {lab_pin.sym} 4340 580 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 4340 610 0 1 {name=l155 lab=u4}
C {lab_pin.sym} 4300 580 0 0 {name=l156 lab=trim[4]}
T {8 fins: bit 4 set, sink from sb} 4430 570 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 690 0 0 {name=Nn_steer4_a l=20e-9 nfin=8}
C {lab_pin.sym} 4340 660 0 1 {name=l157 lab=sa}
C {lab_pin.sym} 4340 690 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 4340 720 0 1 {name=l159 lab=u4}
C {lab_pin.sym} 4300 690 0 0 {name=l160 lab=trimb4}
T {matches Nn_steer4_b} 4430 680 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 800 0 0 {name=Nn_steer5_a l=20e-9 nfin=16}
C {lab_pin.sym} 4340 770 0 1 {name=l161 lab=sa}
C {lab_pin.sym} 4340 800 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 4340 830 0 1 {name=l163 lab=u5}
C {lab_pin.sym} 4300 800 0 0 {name=l164 lab=trim[5]}
T {16 fins: sign set, sink from sa} 4430 790 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 910 0 0 {name=Nn_steer5_b l=20e-9 nfin=16}
C {lab_pin.sym} 4340 880 0 1 {name=l165 lab=sb}
C {lab_pin.sym} 4340 910 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 4340 940 0 1 {name=l167 lab=u5}
C {lab_pin.sym} 4300 910 0 0 {name=l168 lab=trimb5}
T {matches Nn_steer5_a} 4430 900 0 0 0.2 0.2 {}
T {trim bit inverters} 5000 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 5040 -300 0 0 {name=Np_trimb0 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 -330 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 5060 -300 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 5060 -270 0 1 {name=l171 lab=trimb0}
C {lab_pin.sym} 5020 -300 0 0 {name=l172 lab=trim[0]}
T {1 fin: static} 5150 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 -190 0 0 {name=Nn_trimb0 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 -220 0 1 {name=l173 lab=trimb0}
C {lab_pin.sym} 5060 -190 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 5060 -160 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 5020 -190 0 0 {name=l176 lab=trim[0]}
T {1 fin: static} 5150 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 5040 -80 0 0 {name=Np_trimb1 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 -110 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 5060 -80 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 5060 -50 0 1 {name=l179 lab=trimb1}
C {lab_pin.sym} 5020 -80 0 0 {name=l180 lab=trim[1]}
C {devices/nfet_lvt.sym} 5040 30 0 0 {name=Nn_trimb1 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 0 0 1 {name=l181 lab=trimb1}
C {lab_pin.sym} 5060 30 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 5060 60 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 5020 30 0 0 {name=l184 lab=trim[1]}
C {devices/pfet_lvt.sym} 5040 140 0 0 {name=Np_trimb2 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 110 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 5060 140 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 5060 170 0 1 {name=l187 lab=trimb2}
C {lab_pin.sym} 5020 140 0 0 {name=l188 lab=trim[2]}
C {devices/nfet_lvt.sym} 5040 250 0 0 {name=Nn_trimb2 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 220 0 1 {name=l189 lab=trimb2}
C {lab_pin.sym} 5060 250 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 5060 280 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 5020 250 0 0 {name=l192 lab=trim[2]}
C {devices/pfet_lvt.sym} 5040 360 0 0 {name=Np_trimb3 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 330 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 5060 360 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 5060 390 0 1 {name=l195 lab=trimb3}
C {lab_pin.sym} 5020 360 0 0 {name=l196 lab=trim[3]}
C {devices/nfet_lvt.sym} 5040 470 0 0 {name=Nn_trimb3 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 440 0 1 {name=l197 lab=trimb3}
C {lab_pin.sym} 5060 470 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 5060 500 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 5020 470 0 0 {name=l200 lab=trim[3]}
C {devices/pfet_lvt.sym} 5040 580 0 0 {name=Np_trimb4 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 550 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 5060 580 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 5060 610 0 1 {name=l203 lab=trimb4}
C {lab_pin.sym} 5020 580 0 0 {name=l204 lab=trim[4]}
C {devices/nfet_lvt.sym} 5040 690 0 0 {name=Nn_trimb4 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 660 0 1 {name=l205 lab=trimb4}
C {lab_pin.sym} 5060 690 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 5060 720 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 5020 690 0 0 {name=l208 lab=trim[4]}
C {devices/pfet_lvt.sym} 5040 800 0 0 {name=Np_trimb5 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 5060 800 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 5060 830 0 1 {name=l211 lab=trimb5}
C {lab_pin.sym} 5020 800 0 0 {name=l212 lab=trim[5]}
C {devices/nfet_lvt.sym} 5040 910 0 0 {name=Nn_trimb5 l=20e-9 nfin=1}
C {lab_pin.sym} 5060 880 0 1 {name=l213 lab=trimb5}
C {lab_pin.sym} 5060 910 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 5060 940 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 5020 910 0 0 {name=l216 lab=trim[5]}
T {wire loads} -40 1220 0 0 0.25 0.25 {}
C {capa.sym} 0 1300 0 0 {name=Cw_calb value=\{cwire\} m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l217 lab=calb}
C {lab_pin.sym} 0 1330 0 0 {name=l218 lab=vss}
C {capa.sym} 120 1300 0 0 {name=Cw_cali value=\{cwire\} m=1}
C {lab_pin.sym} 120 1270 0 0 {name=l219 lab=cali}
C {lab_pin.sym} 120 1330 0 0 {name=l220 lab=vss}
C {capa.sym} 240 1300 0 0 {name=Cw_gp value=\{cwire\} m=1}
C {lab_pin.sym} 240 1270 0 0 {name=l221 lab=gp}
C {lab_pin.sym} 240 1330 0 0 {name=l222 lab=vss}
C {capa.sym} 360 1300 0 0 {name=Cw_gn value=\{cwire\} m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l223 lab=gn}
C {lab_pin.sym} 360 1330 0 0 {name=l224 lab=vss}
C {capa.sym} 480 1300 0 0 {name=Cw_vb value=\{cwire\} m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l225 lab=vb}
C {lab_pin.sym} 480 1330 0 0 {name=l226 lab=vss}
C {capa.sym} 600 1300 0 0 {name=Cw_vrep value=\{cwire\} m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l227 lab=vrep}
C {lab_pin.sym} 600 1330 0 0 {name=l228 lab=vss}
C {capa.sym} 720 1300 0 0 {name=Cw_vn value=\{cwire\} m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l229 lab=vn}
C {lab_pin.sym} 720 1330 0 0 {name=l230 lab=vss}
C {capa.sym} 840 1300 0 0 {name=Cw_cs value=\{cwire\} m=1}
C {lab_pin.sym} 840 1270 0 0 {name=l231 lab=cs}
C {lab_pin.sym} 840 1330 0 0 {name=l232 lab=vss}
C {capa.sym} 960 1300 0 0 {name=Cw_sa value=\{cwire\} m=1}
C {lab_pin.sym} 960 1270 0 0 {name=l233 lab=sa}
C {lab_pin.sym} 960 1330 0 0 {name=l234 lab=vss}
C {capa.sym} 1080 1300 0 0 {name=Cw_sb value=\{cwire\} m=1}
C {lab_pin.sym} 1080 1270 0 0 {name=l235 lab=sb}
C {lab_pin.sym} 1080 1330 0 0 {name=l236 lab=vss}
C {capa.sym} 0 1420 0 0 {name=Cw_outp value=\{cwire\} m=1}
C {lab_pin.sym} 0 1390 0 0 {name=l237 lab=outp}
C {lab_pin.sym} 0 1450 0 0 {name=l238 lab=vss}
C {capa.sym} 120 1420 0 0 {name=Cw_outn value=\{cwire\} m=1}
C {lab_pin.sym} 120 1390 0 0 {name=l239 lab=outn}
C {lab_pin.sym} 120 1450 0 0 {name=l240 lab=vss}
C {capa.sym} 240 1420 0 0 {name=Cw_u0 value=\{cwire\} m=1}
C {lab_pin.sym} 240 1390 0 0 {name=l241 lab=u0}
C {lab_pin.sym} 240 1450 0 0 {name=l242 lab=vss}
C {capa.sym} 360 1420 0 0 {name=Cw_u1 value=\{cwire\} m=1}
C {lab_pin.sym} 360 1390 0 0 {name=l243 lab=u1}
C {lab_pin.sym} 360 1450 0 0 {name=l244 lab=vss}
C {capa.sym} 480 1420 0 0 {name=Cw_u2 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1390 0 0 {name=l245 lab=u2}
C {lab_pin.sym} 480 1450 0 0 {name=l246 lab=vss}
C {capa.sym} 600 1420 0 0 {name=Cw_u3 value=\{cwire\} m=1}
C {lab_pin.sym} 600 1390 0 0 {name=l247 lab=u3}
C {lab_pin.sym} 600 1450 0 0 {name=l248 lab=vss}
C {capa.sym} 720 1420 0 0 {name=Cw_u4 value=\{cwire\} m=1}
C {lab_pin.sym} 720 1390 0 0 {name=l249 lab=u4}
C {lab_pin.sym} 720 1450 0 0 {name=l250 lab=vss}
C {capa.sym} 840 1420 0 0 {name=Cw_u5 value=\{cwire\} m=1}
C {lab_pin.sym} 840 1390 0 0 {name=l251 lab=u5}
C {lab_pin.sym} 840 1450 0 0 {name=l252 lab=vss}
C {capa.sym} 960 1420 0 0 {name=Cw_udummy value=\{cwire\} m=1}
C {lab_pin.sym} 960 1390 0 0 {name=l253 lab=udummy}
C {lab_pin.sym} 960 1450 0 0 {name=l254 lab=vss}
C {capa.sym} 1080 1420 0 0 {name=Cw_trimb0 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 1390 0 0 {name=l255 lab=trimb0}
C {lab_pin.sym} 1080 1450 0 0 {name=l256 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw_trimb1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l257 lab=trimb1}
C {lab_pin.sym} 0 1570 0 0 {name=l258 lab=vss}
C {capa.sym} 120 1540 0 0 {name=Cw_trimb2 value=\{cwire\} m=1}
C {lab_pin.sym} 120 1510 0 0 {name=l259 lab=trimb2}
C {lab_pin.sym} 120 1570 0 0 {name=l260 lab=vss}
C {capa.sym} 240 1540 0 0 {name=Cw_trimb3 value=\{cwire\} m=1}
C {lab_pin.sym} 240 1510 0 0 {name=l261 lab=trimb3}
C {lab_pin.sym} 240 1570 0 0 {name=l262 lab=vss}
C {capa.sym} 360 1540 0 0 {name=Cw_trimb4 value=\{cwire\} m=1}
C {lab_pin.sym} 360 1510 0 0 {name=l263 lab=trimb4}
C {lab_pin.sym} 360 1570 0 0 {name=l264 lab=vss}
C {capa.sym} 480 1540 0 0 {name=Cw_trimb5 value=\{cwire\} m=1}
C {lab_pin.sym} 480 1510 0 0 {name=l265 lab=trimb5}
C {lab_pin.sym} 480 1570 0 0 {name=l266 lab=vss}
