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
T {static buffer, twice the NMOS for a balanced trip point} 110 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 -190 0 0 {name=Nn_calb l=20e-9 nfin=1}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=calb}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -190 0 0 {name=l8 lab=cal}
T {static buffer, smallest device} 110 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 -80 0 0 {name=Np_cali l=20e-9 nfin=2}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=cali}
C {lab_pin.sym} -20 -80 0 0 {name=l12 lab=calb}
T {static buffer, twice the NMOS for a balanced trip point} 110 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 30 0 0 {name=Nn_cali l=20e-9 nfin=1}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=cali}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 30 0 0 {name=l16 lab=calb}
T {static buffer, smallest device} 110 20 0 0 0.2 0.2 {}
T {input switches} -40 140 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 0 200 0 0 {name=Nn_ser_p l=20e-9 nfin=32}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=gp}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=calb}
T {0.25 kohm, 1 ps into the gate, 2 fF on the pad} 110 190 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 310 0 0 {name=Nn_ser_n l=20e-9 nfin=32}
C {lab_pin.sym} 20 280 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 20 310 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l23 lab=gn}
C {lab_pin.sym} -20 310 0 0 {name=l24 lab=calb}
T {equal to the inp switch, so both gates see the same RC} 110 300 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 420 0 0 {name=Nn_cal_p l=20e-9 nfin=4}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=gp}
C {lab_pin.sym} 20 420 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=vcal}
C {lab_pin.sym} -20 420 0 0 {name=l28 lab=cali}
T {holds vcal, off below 0 V gate drive} 110 410 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 530 0 0 {name=Nn_cal_n l=20e-9 nfin=4}
C {lab_pin.sym} 20 500 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 20 530 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l31 lab=vcal}
C {lab_pin.sym} -20 530 0 0 {name=l32 lab=cali}
T {equal to Nn_cal_p, so both gates settle alike in cal} 110 520 0 0 0.2 0.2 {}
T {bias} 680 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 720 -300 0 0 {name=Np_bias l=20e-9 nfin=40}
C {lab_pin.sym} 740 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 -300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 740 -270 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 700 -300 0 0 {name=l36 lab=vb}
T {1 uA a fin, weak inversion like the tail} 830 -310 0 0 0.2 0.2 {}
C {res.sym} 740 -190 0 0 {name=Rb value=\{9000*rscale\} m=1}
C {lab_pin.sym} 740 -220 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 740 -160 0 0 {name=l38 lab=vss}
T {(vdd - vsg)/Rb sets the tail} 770 -200 0 0 0.2 0.2 {}
C {capa.sym} 740 -80 0 0 {name=Cvb value=\{1e-13*cscale\} m=1}
C {lab_pin.sym} 740 -110 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 -50 0 0 {name=l40 lab=vb}
T {holds vb against tail kickback} 770 -90 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 720 30 0 0 {name=Np_sink l=20e-9 nfin=25}
C {lab_pin.sym} 740 0 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 740 60 0 1 {name=l43 lab=vrep}
C {lab_pin.sym} 700 30 0 0 {name=l44 lab=vb}
T {20 uA into the sink mirror at the tail density} 830 20 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 720 140 0 0 {name=Np_replica l=20e-9 nfin=3}
C {lab_pin.sym} 740 110 0 1 {name=l45 lab=vrep}
C {lab_pin.sym} 740 140 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 740 170 0 1 {name=l47 lab=vn}
C {lab_pin.sym} 700 140 0 0 {name=l48 lab=gn}
T {denser than the input pair, so the sinks fall with the tail and the output CM stays flat to 0.22 V} 830 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 720 250 0 0 {name=Nn_sink l=20e-9 nfin=20}
C {lab_pin.sym} 740 220 0 1 {name=l49 lab=vn}
C {lab_pin.sym} 740 250 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 740 280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 700 250 0 0 {name=l52 lab=vn}
T {1 uA a fin, the density of the sinks} 830 240 0 0 0.2 0.2 {}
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
T {0.64 mA at 1 uA a fin, 0.1 V headroom at ss_cold} 1550 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1440 -190 0 0 {name=Np_inp l=20e-9 nfin=64}
C {lab_pin.sym} 1460 -220 0 1 {name=l59 lab=cs}
C {lab_pin.sym} 1460 -190 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1460 -160 0 1 {name=l61 lab=sa}
C {lab_pin.sym} 1420 -190 0 0 {name=l62 lab=gp}
T {stays in saturation at 0.13 V input, 2.7 mV pair sigma} 1550 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1440 -80 0 0 {name=Np_inn l=20e-9 nfin=64}
C {lab_pin.sym} 1460 -110 0 1 {name=l63 lab=cs}
C {lab_pin.sym} 1460 -80 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1460 -50 0 1 {name=l65 lab=sb}
C {lab_pin.sym} 1420 -80 0 0 {name=l66 lab=gn}
T {equal to Np_inp, so the pair has no built-in offset} 1550 -90 0 0 0.2 0.2 {}
T {feedback pair and loads} 2120 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 2160 -300 0 0 {name=Np_fbn l=20e-9 nfin=48}
C {lab_pin.sym} 2180 -330 0 1 {name=l67 lab=sa}
C {lab_pin.sym} 2180 -300 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2180 -270 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 2140 -300 0 0 {name=l70 lab=outp}
T {weak inversion, output load against loop gain} 2270 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2160 -190 0 0 {name=Np_fbp l=20e-9 nfin=48}
C {lab_pin.sym} 2180 -220 0 1 {name=l71 lab=sb}
C {lab_pin.sym} 2180 -190 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2180 -160 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 2140 -190 0 0 {name=l74 lab=outn}
T {equal to Np_fbn, a symmetric loop} 2270 -200 0 0 0.2 0.2 {}
C {res.sym} 2180 -80 0 0 {name=Rx value=\{3600*rscale\} m=1}
C {lab_pin.sym} 2180 -110 0 0 {name=l75 lab=sa}
C {lab_pin.sym} 2180 -50 0 0 {name=l76 lab=sb}
T {degenerates the feedback pair, loop gain below one} 2210 -90 0 0 0.2 0.2 {}
C {res.sym} 2180 30 0 0 {name=Rl_n value=\{1000*rscale\} m=1}
C {lab_pin.sym} 2180 0 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 2180 60 0 0 {name=l78 lab=vss}
T {sets the output CM when cold, where Nn_load_n is nearly off} 2210 20 0 0 0.2 0.2 {}
C {res.sym} 2180 140 0 0 {name=Rl_p value=\{1000*rscale\} m=1}
C {lab_pin.sym} 2180 110 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 2180 170 0 0 {name=l80 lab=vss}
T {equal to Rl_n, balanced outputs} 2210 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2160 250 0 0 {name=Nn_load_n l=20e-9 nfin=3}
C {lab_pin.sym} 2180 220 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 2180 250 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2180 280 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2140 250 0 0 {name=l84 lab=vb}
T {triode on vb, conducts more with fast devices, heat and high vdd, keeps gm RL below one} 2270 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2160 360 0 0 {name=Nn_load_p l=20e-9 nfin=3}
C {lab_pin.sym} 2180 330 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 2180 360 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2180 390 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2140 360 0 0 {name=l88 lab=vb}
T {equal to Nn_load_n, balanced outputs} 2270 350 0 0 0.2 0.2 {}
T {series summation node after Positive Feedback GaAs Comparators for SDH/SONET Applications,} 2120 510 0 0 0.2 0.2 {}
T {section Series Summation Node Topology, equations (6) and (7)} 2120 540 0 0 0.2 0.2 {}
T {summation node sinks} 2840 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 2880 -300 0 0 {name=Nn_sink_a l=20e-9 nfin=123}
C {lab_pin.sym} 2900 -330 0 1 {name=l89 lab=sa}
C {lab_pin.sym} 2900 -300 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2900 -270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2860 -300 0 0 {name=l92 lab=vn}
T {takes about half the input current off the loads, output CM near 0.1 V} 2990 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2880 -190 0 0 {name=Nn_sink_b l=20e-9 nfin=123}
C {lab_pin.sym} 2900 -220 0 1 {name=l93 lab=sb}
C {lab_pin.sym} 2900 -190 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2900 -160 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2860 -190 0 0 {name=l96 lab=vn}
T {equal to Nn_sink_a, balanced output CM} 2990 -200 0 0 0.2 0.2 {}
T {trim DAC reference} 3560 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 3600 -300 0 0 {name=Np_dac_ref l=20e-9 nfin=28}
C {lab_pin.sym} 3620 -330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3620 -300 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3620 -270 0 1 {name=l99 lab=vt}
C {lab_pin.sym} 3580 -300 0 0 {name=l100 lab=vb}
T {32 units from vb, so the LSB follows the input pair gm, wide for 8 % mirror sigma} 3710 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 -190 0 0 {name=Nn_dac_ref_top l=20e-9 nfin=64}
C {lab_pin.sym} 3620 -220 0 1 {name=l101 lab=vt}
C {lab_pin.sym} 3620 -190 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3620 -160 0 1 {name=l103 lab=ref_mid}
C {lab_pin.sym} 3580 -190 0 0 {name=l104 lab=vt}
T {diode stack at the unit density, so vt copies into every unit} 3710 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3600 -80 0 0 {name=Nn_dac_ref_bot l=20e-9 nfin=64}
C {lab_pin.sym} 3620 -110 0 1 {name=l105 lab=ref_mid}
C {lab_pin.sym} 3620 -80 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3620 -50 0 1 {name=l107 lab=ref_deg}
C {lab_pin.sym} 3580 -80 0 0 {name=l108 lab=vt}
T {lower half of the stack, as in the units} 3710 -90 0 0 0.2 0.2 {}
C {res.sym} 3620 30 0 0 {name=Rdac_ref value=\{6718.75*rscale\} m=1}
C {lab_pin.sym} 3620 0 0 0 {name=l109 lab=ref_deg}
C {lab_pin.sym} 3620 60 0 0 {name=l110 lab=vss}
T {0.2 V of degeneration, as in the units} 3650 20 0 0 0.2 0.2 {}
C {capa.sym} 3620 140 0 0 {name=Cvt value=\{1e-13*cscale\} m=1}
C {lab_pin.sym} 3620 110 0 0 {name=l111 lab=vt}
C {lab_pin.sym} 3620 170 0 0 {name=l112 lab=vss}
T {holds vt against steering glitches} 3650 130 0 0 0.2 0.2 {}
T {trim DAC units} 4280 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 4320 -300 0 0 {name=Nn_dac_b0_top l=20e-9 nfin=2}
C {lab_pin.sym} 4340 -330 0 1 {name=l113 lab=d_b0}
C {lab_pin.sym} 4340 -300 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 4340 -270 0 1 {name=l115 lab=m_b0}
C {lab_pin.sym} 4300 -300 0 0 {name=l116 lab=vt}
T {weight 1, two fins a unit for 3 % unit sigma} 4430 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 -190 0 0 {name=Nn_dac_b0_bot l=20e-9 nfin=2}
C {lab_pin.sym} 4340 -220 0 1 {name=l117 lab=m_b0}
C {lab_pin.sym} 4340 -190 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 4340 -160 0 1 {name=l119 lab=r_b0}
C {lab_pin.sym} 4300 -190 0 0 {name=l120 lab=vt}
T {weight 1, lower half of the stack} 4430 -200 0 0 0.2 0.2 {}
C {res.sym} 4340 -80 0 0 {name=Rdac_b0 value=\{215000*rscale\} m=1}
C {lab_pin.sym} 4340 -110 0 0 {name=l121 lab=r_b0}
C {lab_pin.sym} 4340 -50 0 0 {name=l122 lab=vss}
T {weight 1, 0.2 V of degeneration sets the current} 4370 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 30 0 0 {name=Nn_dac_b1_top l=20e-9 nfin=4}
C {lab_pin.sym} 4340 0 0 1 {name=l123 lab=d_b1}
C {lab_pin.sym} 4340 30 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 4340 60 0 1 {name=l125 lab=m_b1}
C {lab_pin.sym} 4300 30 0 0 {name=l126 lab=vt}
T {weight 2, two fins a unit for 3 % unit sigma} 4430 20 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 140 0 0 {name=Nn_dac_b1_bot l=20e-9 nfin=4}
C {lab_pin.sym} 4340 110 0 1 {name=l127 lab=m_b1}
C {lab_pin.sym} 4340 140 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 4340 170 0 1 {name=l129 lab=r_b1}
C {lab_pin.sym} 4300 140 0 0 {name=l130 lab=vt}
T {weight 2, lower half of the stack} 4430 130 0 0 0.2 0.2 {}
C {res.sym} 4340 250 0 0 {name=Rdac_b1 value=\{107500*rscale\} m=1}
C {lab_pin.sym} 4340 220 0 0 {name=l131 lab=r_b1}
C {lab_pin.sym} 4340 280 0 0 {name=l132 lab=vss}
T {weight 2, 0.2 V of degeneration sets the current} 4370 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 360 0 0 {name=Nn_dac_b2_top l=20e-9 nfin=8}
C {lab_pin.sym} 4340 330 0 1 {name=l133 lab=d_b2}
C {lab_pin.sym} 4340 360 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 4340 390 0 1 {name=l135 lab=m_b2}
C {lab_pin.sym} 4300 360 0 0 {name=l136 lab=vt}
T {weight 4, two fins a unit for 3 % unit sigma} 4430 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 470 0 0 {name=Nn_dac_b2_bot l=20e-9 nfin=8}
C {lab_pin.sym} 4340 440 0 1 {name=l137 lab=m_b2}
C {lab_pin.sym} 4340 470 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 4340 500 0 1 {name=l139 lab=r_b2}
C {lab_pin.sym} 4300 470 0 0 {name=l140 lab=vt}
T {weight 4, lower half of the stack} 4430 460 0 0 0.2 0.2 {}
C {res.sym} 4340 580 0 0 {name=Rdac_b2 value=\{53750*rscale\} m=1}
C {lab_pin.sym} 4340 550 0 0 {name=l141 lab=r_b2}
C {lab_pin.sym} 4340 610 0 0 {name=l142 lab=vss}
T {weight 4, 0.2 V of degeneration sets the current} 4370 570 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 690 0 0 {name=Nn_dac_b3_top l=20e-9 nfin=16}
C {lab_pin.sym} 4340 660 0 1 {name=l143 lab=d_b3}
C {lab_pin.sym} 4340 690 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 4340 720 0 1 {name=l145 lab=m_b3}
C {lab_pin.sym} 4300 690 0 0 {name=l146 lab=vt}
T {weight 8, two fins a unit for 3 % unit sigma} 4430 680 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 800 0 0 {name=Nn_dac_b3_bot l=20e-9 nfin=16}
C {lab_pin.sym} 4340 770 0 1 {name=l147 lab=m_b3}
C {lab_pin.sym} 4340 800 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 4340 830 0 1 {name=l149 lab=r_b3}
C {lab_pin.sym} 4300 800 0 0 {name=l150 lab=vt}
T {weight 8, lower half of the stack} 4430 790 0 0 0.2 0.2 {}
C {res.sym} 4340 910 0 0 {name=Rdac_b3 value=\{26875*rscale\} m=1}
C {lab_pin.sym} 4340 880 0 0 {name=l151 lab=r_b3}
C {lab_pin.sym} 4340 940 0 0 {name=l152 lab=vss}
T {weight 8, 0.2 V of degeneration sets the current} 4370 900 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 1020 0 0 {name=Nn_dac_s0_top l=20e-9 nfin=32}
C {lab_pin.sym} 4340 990 0 1 {name=l153 lab=d_s0}
C {lab_pin.sym} 4340 1020 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 4340 1050 0 1 {name=l155 lab=m_s0}
C {lab_pin.sym} 4300 1020 0 0 {name=l156 lab=vt}
T {weight 16, two fins a unit for 3 % unit sigma} 4430 1010 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 1130 0 0 {name=Nn_dac_s0_bot l=20e-9 nfin=32}
C {lab_pin.sym} 4340 1100 0 1 {name=l157 lab=m_s0}
C {lab_pin.sym} 4340 1130 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 4340 1160 0 1 {name=l159 lab=r_s0}
C {lab_pin.sym} 4300 1130 0 0 {name=l160 lab=vt}
T {weight 16, lower half of the stack} 4430 1120 0 0 0.2 0.2 {}
C {res.sym} 4340 1240 0 0 {name=Rdac_s0 value=\{13437.5*rscale\} m=1}
C {lab_pin.sym} 4340 1210 0 0 {name=l161 lab=r_s0}
C {lab_pin.sym} 4340 1270 0 0 {name=l162 lab=vss}
T {weight 16, 0.2 V of degeneration sets the current} 4370 1230 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 1350 0 0 {name=Nn_dac_s1_top l=20e-9 nfin=32}
C {lab_pin.sym} 4340 1320 0 1 {name=l163 lab=d_s1}
C {lab_pin.sym} 4340 1350 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 4340 1380 0 1 {name=l165 lab=m_s1}
C {lab_pin.sym} 4300 1350 0 0 {name=l166 lab=vt}
T {weight 16, two fins a unit for 3 % unit sigma} 4430 1340 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 1460 0 0 {name=Nn_dac_s1_bot l=20e-9 nfin=32}
C {lab_pin.sym} 4340 1430 0 1 {name=l167 lab=m_s1}
C {lab_pin.sym} 4340 1460 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 4340 1490 0 1 {name=l169 lab=r_s1}
C {lab_pin.sym} 4300 1460 0 0 {name=l170 lab=vt}
T {weight 16, lower half of the stack} 4430 1450 0 0 0.2 0.2 {}
C {res.sym} 4340 1570 0 0 {name=Rdac_s1 value=\{13437.5*rscale\} m=1}
C {lab_pin.sym} 4340 1540 0 0 {name=l171 lab=r_s1}
C {lab_pin.sym} 4340 1600 0 0 {name=l172 lab=vss}
T {weight 16, 0.2 V of degeneration sets the current} 4370 1560 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 1680 0 0 {name=Nn_dac_s2_top l=20e-9 nfin=32}
C {lab_pin.sym} 4340 1650 0 1 {name=l173 lab=d_s2}
C {lab_pin.sym} 4340 1680 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 4340 1710 0 1 {name=l175 lab=m_s2}
C {lab_pin.sym} 4300 1680 0 0 {name=l176 lab=vt}
T {weight 16, two fins a unit for 3 % unit sigma} 4430 1670 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 1790 0 0 {name=Nn_dac_s2_bot l=20e-9 nfin=32}
C {lab_pin.sym} 4340 1760 0 1 {name=l177 lab=m_s2}
C {lab_pin.sym} 4340 1790 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 4340 1820 0 1 {name=l179 lab=r_s2}
C {lab_pin.sym} 4300 1790 0 0 {name=l180 lab=vt}
T {weight 16, lower half of the stack} 4430 1780 0 0 0.2 0.2 {}
C {res.sym} 4340 1900 0 0 {name=Rdac_s2 value=\{13437.5*rscale\} m=1}
C {lab_pin.sym} 4340 1870 0 0 {name=l181 lab=r_s2}
C {lab_pin.sym} 4340 1930 0 0 {name=l182 lab=vss}
T {weight 16, 0.2 V of degeneration sets the current} 4370 1890 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 2010 0 0 {name=Nn_dac_dummy_top l=20e-9 nfin=2}
C {lab_pin.sym} 4340 1980 0 1 {name=l183 lab=d_dummy}
C {lab_pin.sym} 4340 2010 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 4340 2040 0 1 {name=l185 lab=m_dummy}
C {lab_pin.sym} 4300 2010 0 0 {name=l186 lab=vt}
T {dummy on sa, centres code 0, two fins a unit for 3 % unit sigma} 4430 2000 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4320 2120 0 0 {name=Nn_dac_dummy_bot l=20e-9 nfin=2}
C {lab_pin.sym} 4340 2090 0 1 {name=l187 lab=m_dummy}
C {lab_pin.sym} 4340 2120 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 4340 2150 0 1 {name=l189 lab=r_dummy}
C {lab_pin.sym} 4300 2120 0 0 {name=l190 lab=vt}
T {dummy on sa, centres code 0, lower half of the stack} 4430 2110 0 0 0.2 0.2 {}
C {res.sym} 4340 2230 0 0 {name=Rdac_dummy value=\{215000*rscale\} m=1}
C {lab_pin.sym} 4340 2200 0 0 {name=l191 lab=r_dummy}
C {lab_pin.sym} 4340 2260 0 0 {name=l192 lab=vss}
T {dummy on sa, centres code 0, 0.2 V of degeneration sets the current} 4370 2220 0 0 0.2 0.2 {}
T {steering switches, to sb raises the threshold} 5000 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 5040 -300 0 0 {name=Nn_steer_b0_b l=20e-9 nfin=1}
C {lab_pin.sym} 5060 -330 0 1 {name=l193 lab=sb}
C {lab_pin.sym} 5060 -300 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 5060 -270 0 1 {name=l195 lab=d_b0}
C {lab_pin.sym} 5020 -300 0 0 {name=l196 lab=trim[0]}
T {low drop at the element current} 5150 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 -190 0 0 {name=Nn_steer_b0_a l=20e-9 nfin=1}
C {lab_pin.sym} 5060 -220 0 1 {name=l197 lab=sa}
C {lab_pin.sym} 5060 -190 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 5060 -160 0 1 {name=l199 lab=d_b0}
C {lab_pin.sym} 5020 -190 0 0 {name=l200 lab=trimb0}
T {equal to the sb switch, same element drain either way} 5150 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 -80 0 0 {name=Nn_steer_b1_b l=20e-9 nfin=1}
C {lab_pin.sym} 5060 -110 0 1 {name=l201 lab=sb}
C {lab_pin.sym} 5060 -80 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 5060 -50 0 1 {name=l203 lab=d_b1}
C {lab_pin.sym} 5020 -80 0 0 {name=l204 lab=trim[1]}
T {low drop at the element current} 5150 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 30 0 0 {name=Nn_steer_b1_a l=20e-9 nfin=1}
C {lab_pin.sym} 5060 0 0 1 {name=l205 lab=sa}
C {lab_pin.sym} 5060 30 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 5060 60 0 1 {name=l207 lab=d_b1}
C {lab_pin.sym} 5020 30 0 0 {name=l208 lab=trimb1}
T {equal to the sb switch, same element drain either way} 5150 20 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 140 0 0 {name=Nn_steer_b2_b l=20e-9 nfin=2}
C {lab_pin.sym} 5060 110 0 1 {name=l209 lab=sb}
C {lab_pin.sym} 5060 140 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 5060 170 0 1 {name=l211 lab=d_b2}
C {lab_pin.sym} 5020 140 0 0 {name=l212 lab=trim[2]}
T {low drop at the element current} 5150 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 250 0 0 {name=Nn_steer_b2_a l=20e-9 nfin=2}
C {lab_pin.sym} 5060 220 0 1 {name=l213 lab=sa}
C {lab_pin.sym} 5060 250 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 5060 280 0 1 {name=l215 lab=d_b2}
C {lab_pin.sym} 5020 250 0 0 {name=l216 lab=trimb2}
T {equal to the sb switch, same element drain either way} 5150 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 360 0 0 {name=Nn_steer_b3_b l=20e-9 nfin=4}
C {lab_pin.sym} 5060 330 0 1 {name=l217 lab=sb}
C {lab_pin.sym} 5060 360 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 5060 390 0 1 {name=l219 lab=d_b3}
C {lab_pin.sym} 5020 360 0 0 {name=l220 lab=trim[3]}
T {low drop at the element current} 5150 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 470 0 0 {name=Nn_steer_b3_a l=20e-9 nfin=4}
C {lab_pin.sym} 5060 440 0 1 {name=l221 lab=sa}
C {lab_pin.sym} 5060 470 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 5060 500 0 1 {name=l223 lab=d_b3}
C {lab_pin.sym} 5020 470 0 0 {name=l224 lab=trimb3}
T {equal to the sb switch, same element drain either way} 5150 460 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 580 0 0 {name=Nn_steer_s0_b l=20e-9 nfin=8}
C {lab_pin.sym} 5060 550 0 1 {name=l225 lab=sb}
C {lab_pin.sym} 5060 580 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 5060 610 0 1 {name=l227 lab=d_s0}
C {lab_pin.sym} 5020 580 0 0 {name=l228 lab=t0}
T {low drop at the element current} 5150 570 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 690 0 0 {name=Nn_steer_s0_a l=20e-9 nfin=8}
C {lab_pin.sym} 5060 660 0 1 {name=l229 lab=sa}
C {lab_pin.sym} 5060 690 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 5060 720 0 1 {name=l231 lab=d_s0}
C {lab_pin.sym} 5020 690 0 0 {name=l232 lab=tb0}
T {equal to the sb switch, same element drain either way} 5150 680 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 800 0 0 {name=Nn_steer_s1_b l=20e-9 nfin=8}
C {lab_pin.sym} 5060 770 0 1 {name=l233 lab=sb}
C {lab_pin.sym} 5060 800 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 5060 830 0 1 {name=l235 lab=d_s1}
C {lab_pin.sym} 5020 800 0 0 {name=l236 lab=trimb5}
T {low drop at the element current} 5150 790 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 910 0 0 {name=Nn_steer_s1_a l=20e-9 nfin=8}
C {lab_pin.sym} 5060 880 0 1 {name=l237 lab=sa}
C {lab_pin.sym} 5060 910 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 5060 940 0 1 {name=l239 lab=d_s1}
C {lab_pin.sym} 5020 910 0 0 {name=l240 lab=trim[5]}
T {equal to the sb switch, same element drain either way} 5150 900 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 1020 0 0 {name=Nn_steer_s2_b l=20e-9 nfin=8}
C {lab_pin.sym} 5060 990 0 1 {name=l241 lab=sb}
C {lab_pin.sym} 5060 1020 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 5060 1050 0 1 {name=l243 lab=d_s2}
C {lab_pin.sym} 5020 1020 0 0 {name=l244 lab=t2}
T {low drop at the element current} 5150 1010 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 1130 0 0 {name=Nn_steer_s2_a l=20e-9 nfin=8}
C {lab_pin.sym} 5060 1100 0 1 {name=l245 lab=sa}
C {lab_pin.sym} 5060 1130 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 5060 1160 0 1 {name=l247 lab=d_s2}
C {lab_pin.sym} 5020 1130 0 0 {name=l248 lab=tb2}
T {equal to the sb switch, same element drain either way} 5150 1120 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5040 1240 0 0 {name=Nn_steer_dummy l=20e-9 nfin=1}
C {lab_pin.sym} 5060 1210 0 1 {name=l249 lab=sa}
C {lab_pin.sym} 5060 1240 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 5060 1270 0 1 {name=l251 lab=d_dummy}
C {lab_pin.sym} 5020 1240 0 0 {name=l252 lab=vdd}
T {always on, same drop as the LSB switch} 5150 1230 0 0 0.2 0.2 {}
T {trim decoder} 5720 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 5760 -300 0 0 {name=Np_trimb0 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 -330 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 5780 -300 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 5780 -270 0 1 {name=l255 lab=trimb0}
C {lab_pin.sym} 5740 -300 0 0 {name=l256 lab=trim[0]}
T {static logic, smallest device} 5870 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5760 -190 0 0 {name=Nn_trimb0 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 -220 0 1 {name=l257 lab=trimb0}
C {lab_pin.sym} 5780 -190 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 5780 -160 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 5740 -190 0 0 {name=l260 lab=trim[0]}
T {static logic, smallest device} 5870 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 5760 -80 0 0 {name=Np_trimb1 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 -110 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 5780 -80 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 5780 -50 0 1 {name=l263 lab=trimb1}
C {lab_pin.sym} 5740 -80 0 0 {name=l264 lab=trim[1]}
T {static logic, smallest device} 5870 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5760 30 0 0 {name=Nn_trimb1 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 0 0 1 {name=l265 lab=trimb1}
C {lab_pin.sym} 5780 30 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 5780 60 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 5740 30 0 0 {name=l268 lab=trim[1]}
T {static logic, smallest device} 5870 20 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 5760 140 0 0 {name=Np_trimb2 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 110 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 5780 140 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 5780 170 0 1 {name=l271 lab=trimb2}
C {lab_pin.sym} 5740 140 0 0 {name=l272 lab=trim[2]}
T {static logic, smallest device} 5870 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5760 250 0 0 {name=Nn_trimb2 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 220 0 1 {name=l273 lab=trimb2}
C {lab_pin.sym} 5780 250 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 5780 280 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 5740 250 0 0 {name=l276 lab=trim[2]}
T {static logic, smallest device} 5870 240 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 5760 360 0 0 {name=Np_trimb3 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 330 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 5780 360 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 5780 390 0 1 {name=l279 lab=trimb3}
C {lab_pin.sym} 5740 360 0 0 {name=l280 lab=trim[3]}
T {static logic, smallest device} 5870 350 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5760 470 0 0 {name=Nn_trimb3 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 440 0 1 {name=l281 lab=trimb3}
C {lab_pin.sym} 5780 470 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 5780 500 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 5740 470 0 0 {name=l284 lab=trim[3]}
T {static logic, smallest device} 5870 460 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 5760 580 0 0 {name=Np_trimb4 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 550 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 5780 580 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 5780 610 0 1 {name=l287 lab=trimb4}
C {lab_pin.sym} 5740 580 0 0 {name=l288 lab=trim[4]}
T {static logic, smallest device} 5870 570 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5760 690 0 0 {name=Nn_trimb4 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 660 0 1 {name=l289 lab=trimb4}
C {lab_pin.sym} 5780 690 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 5780 720 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 5740 690 0 0 {name=l292 lab=trim[4]}
T {static logic, smallest device} 5870 680 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 5760 800 0 0 {name=Np_trimb5 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 770 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 5780 800 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 5780 830 0 1 {name=l295 lab=trimb5}
C {lab_pin.sym} 5740 800 0 0 {name=l296 lab=trim[5]}
T {static logic, smallest device} 5870 790 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 5760 910 0 0 {name=Nn_trimb5 l=20e-9 nfin=1}
C {lab_pin.sym} 5780 880 0 1 {name=l297 lab=trimb5}
C {lab_pin.sym} 5780 910 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 5780 940 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 5740 910 0 0 {name=l300 lab=trim[5]}
T {static logic, smallest device} 5870 900 0 0 0.2 0.2 {}
T {thermometer segments s0 and s2} 6440 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 6480 -300 0 0 {name=Np_t0_a l=20e-9 nfin=1}
C {lab_pin.sym} 6500 -330 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 6500 -300 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 6500 -270 0 1 {name=l303 lab=t0}
C {lab_pin.sym} 6460 -300 0 0 {name=l304 lab=trim[5]}
T {NAND, s0 to sb for codes -16 and up, smallest device} 6590 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 6480 -190 0 0 {name=Np_t0_b l=20e-9 nfin=1}
C {lab_pin.sym} 6500 -220 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 6500 -190 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 6500 -160 0 1 {name=l307 lab=t0}
C {lab_pin.sym} 6460 -190 0 0 {name=l308 lab=trimb4}
T {static logic, smallest device} 6590 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 6480 -80 0 0 {name=Nn_t0_a l=20e-9 nfin=1}
C {lab_pin.sym} 6500 -110 0 1 {name=l309 lab=t0}
C {lab_pin.sym} 6500 -80 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 6500 -50 0 1 {name=l311 lab=x_t0}
C {lab_pin.sym} 6460 -80 0 0 {name=l312 lab=trim[5]}
T {static logic, smallest device} 6590 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 6480 30 0 0 {name=Nn_t0_b l=20e-9 nfin=1}
C {lab_pin.sym} 6500 0 0 1 {name=l313 lab=x_t0}
C {lab_pin.sym} 6500 30 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 6500 60 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 6460 30 0 0 {name=l316 lab=trimb4}
T {static logic, smallest device} 6590 20 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 6480 140 0 0 {name=Np_tb0 l=20e-9 nfin=1}
C {lab_pin.sym} 6500 110 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 6500 140 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 6500 170 0 1 {name=l319 lab=tb0}
C {lab_pin.sym} 6460 140 0 0 {name=l320 lab=t0}
T {static logic, smallest device} 6590 130 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 6480 250 0 0 {name=Nn_tb0 l=20e-9 nfin=1}
C {lab_pin.sym} 6500 220 0 1 {name=l321 lab=tb0}
C {lab_pin.sym} 6500 250 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 6500 280 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 6460 250 0 0 {name=l324 lab=t0}
T {static logic, smallest device} 6590 240 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 6480 360 0 0 {name=Np_t2_a l=20e-9 nfin=1}
C {lab_pin.sym} 6500 330 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 6500 360 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 6500 390 0 1 {name=l327 lab=y_t2}
C {lab_pin.sym} 6460 360 0 0 {name=l328 lab=trim[5]}
T {NOR, s2 to sb for codes 16 and up, smallest device} 6590 350 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 6480 470 0 0 {name=Np_t2_b l=20e-9 nfin=1}
C {lab_pin.sym} 6500 440 0 1 {name=l329 lab=y_t2}
C {lab_pin.sym} 6500 470 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 6500 500 0 1 {name=l331 lab=t2}
C {lab_pin.sym} 6460 470 0 0 {name=l332 lab=trimb4}
T {static logic, smallest device} 6590 460 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 6480 580 0 0 {name=Nn_t2_a l=20e-9 nfin=1}
C {lab_pin.sym} 6500 550 0 1 {name=l333 lab=t2}
C {lab_pin.sym} 6500 580 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 6500 610 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 6460 580 0 0 {name=l336 lab=trim[5]}
T {static logic, smallest device} 6590 570 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 6480 690 0 0 {name=Nn_t2_b l=20e-9 nfin=1}
C {lab_pin.sym} 6500 660 0 1 {name=l337 lab=t2}
C {lab_pin.sym} 6500 690 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 6500 720 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 6460 690 0 0 {name=l340 lab=trimb4}
T {static logic, smallest device} 6590 680 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 6480 800 0 0 {name=Np_tb2 l=20e-9 nfin=1}
C {lab_pin.sym} 6500 770 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 6500 800 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 6500 830 0 1 {name=l343 lab=tb2}
C {lab_pin.sym} 6460 800 0 0 {name=l344 lab=t2}
T {static logic, smallest device} 6590 790 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 6480 910 0 0 {name=Nn_tb2 l=20e-9 nfin=1}
C {lab_pin.sym} 6500 880 0 1 {name=l345 lab=tb2}
C {lab_pin.sym} 6500 910 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 6500 940 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 6460 910 0 0 {name=l348 lab=t2}
T {static logic, smallest device} 6590 900 0 0 0.2 0.2 {}
T {wire loads} -40 1820 0 0 0.25 0.25 {}
C {capa.sym} 0 1900 0 0 {name=Cw_calb value=\{cwire\} m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l349 lab=calb}
C {lab_pin.sym} 0 1930 0 0 {name=l350 lab=vss}
C {capa.sym} 120 1900 0 0 {name=Cw_cali value=\{cwire\} m=1}
C {lab_pin.sym} 120 1870 0 0 {name=l351 lab=cali}
C {lab_pin.sym} 120 1930 0 0 {name=l352 lab=vss}
C {capa.sym} 240 1900 0 0 {name=Cw_gp value=\{cwire\} m=1}
C {lab_pin.sym} 240 1870 0 0 {name=l353 lab=gp}
C {lab_pin.sym} 240 1930 0 0 {name=l354 lab=vss}
C {capa.sym} 360 1900 0 0 {name=Cw_gn value=\{cwire\} m=1}
C {lab_pin.sym} 360 1870 0 0 {name=l355 lab=gn}
C {lab_pin.sym} 360 1930 0 0 {name=l356 lab=vss}
C {capa.sym} 480 1900 0 0 {name=Cw_vb value=\{cwire\} m=1}
C {lab_pin.sym} 480 1870 0 0 {name=l357 lab=vb}
C {lab_pin.sym} 480 1930 0 0 {name=l358 lab=vss}
C {capa.sym} 600 1900 0 0 {name=Cw_vrep value=\{cwire\} m=1}
C {lab_pin.sym} 600 1870 0 0 {name=l359 lab=vrep}
C {lab_pin.sym} 600 1930 0 0 {name=l360 lab=vss}
C {capa.sym} 720 1900 0 0 {name=Cw_vn value=\{cwire\} m=1}
C {lab_pin.sym} 720 1870 0 0 {name=l361 lab=vn}
C {lab_pin.sym} 720 1930 0 0 {name=l362 lab=vss}
C {capa.sym} 840 1900 0 0 {name=Cw_cs value=\{cwire\} m=1}
C {lab_pin.sym} 840 1870 0 0 {name=l363 lab=cs}
C {lab_pin.sym} 840 1930 0 0 {name=l364 lab=vss}
C {capa.sym} 960 1900 0 0 {name=Cw_sa value=\{cwire\} m=1}
C {lab_pin.sym} 960 1870 0 0 {name=l365 lab=sa}
C {lab_pin.sym} 960 1930 0 0 {name=l366 lab=vss}
C {capa.sym} 1080 1900 0 0 {name=Cw_sb value=\{cwire\} m=1}
C {lab_pin.sym} 1080 1870 0 0 {name=l367 lab=sb}
C {lab_pin.sym} 1080 1930 0 0 {name=l368 lab=vss}
C {capa.sym} 0 2020 0 0 {name=Cw_outp value=\{cwire\} m=1}
C {lab_pin.sym} 0 1990 0 0 {name=l369 lab=outp}
C {lab_pin.sym} 0 2050 0 0 {name=l370 lab=vss}
C {capa.sym} 120 2020 0 0 {name=Cw_outn value=\{cwire\} m=1}
C {lab_pin.sym} 120 1990 0 0 {name=l371 lab=outn}
C {lab_pin.sym} 120 2050 0 0 {name=l372 lab=vss}
C {capa.sym} 240 2020 0 0 {name=Cw_vt value=\{cwire\} m=1}
C {lab_pin.sym} 240 1990 0 0 {name=l373 lab=vt}
C {lab_pin.sym} 240 2050 0 0 {name=l374 lab=vss}
C {capa.sym} 360 2020 0 0 {name=Cw_ref_mid value=\{cwire\} m=1}
C {lab_pin.sym} 360 1990 0 0 {name=l375 lab=ref_mid}
C {lab_pin.sym} 360 2050 0 0 {name=l376 lab=vss}
C {capa.sym} 480 2020 0 0 {name=Cw_ref_deg value=\{cwire\} m=1}
C {lab_pin.sym} 480 1990 0 0 {name=l377 lab=ref_deg}
C {lab_pin.sym} 480 2050 0 0 {name=l378 lab=vss}
C {capa.sym} 600 2020 0 0 {name=Cw_d_b0 value=\{cwire\} m=1}
C {lab_pin.sym} 600 1990 0 0 {name=l379 lab=d_b0}
C {lab_pin.sym} 600 2050 0 0 {name=l380 lab=vss}
C {capa.sym} 720 2020 0 0 {name=Cw_m_b0 value=\{cwire\} m=1}
C {lab_pin.sym} 720 1990 0 0 {name=l381 lab=m_b0}
C {lab_pin.sym} 720 2050 0 0 {name=l382 lab=vss}
C {capa.sym} 840 2020 0 0 {name=Cw_r_b0 value=\{cwire\} m=1}
C {lab_pin.sym} 840 1990 0 0 {name=l383 lab=r_b0}
C {lab_pin.sym} 840 2050 0 0 {name=l384 lab=vss}
C {capa.sym} 960 2020 0 0 {name=Cw_d_b1 value=\{cwire\} m=1}
C {lab_pin.sym} 960 1990 0 0 {name=l385 lab=d_b1}
C {lab_pin.sym} 960 2050 0 0 {name=l386 lab=vss}
C {capa.sym} 1080 2020 0 0 {name=Cw_m_b1 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 1990 0 0 {name=l387 lab=m_b1}
C {lab_pin.sym} 1080 2050 0 0 {name=l388 lab=vss}
C {capa.sym} 0 2140 0 0 {name=Cw_r_b1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2110 0 0 {name=l389 lab=r_b1}
C {lab_pin.sym} 0 2170 0 0 {name=l390 lab=vss}
C {capa.sym} 120 2140 0 0 {name=Cw_d_b2 value=\{cwire\} m=1}
C {lab_pin.sym} 120 2110 0 0 {name=l391 lab=d_b2}
C {lab_pin.sym} 120 2170 0 0 {name=l392 lab=vss}
C {capa.sym} 240 2140 0 0 {name=Cw_m_b2 value=\{cwire\} m=1}
C {lab_pin.sym} 240 2110 0 0 {name=l393 lab=m_b2}
C {lab_pin.sym} 240 2170 0 0 {name=l394 lab=vss}
C {capa.sym} 360 2140 0 0 {name=Cw_r_b2 value=\{cwire\} m=1}
C {lab_pin.sym} 360 2110 0 0 {name=l395 lab=r_b2}
C {lab_pin.sym} 360 2170 0 0 {name=l396 lab=vss}
C {capa.sym} 480 2140 0 0 {name=Cw_d_b3 value=\{cwire\} m=1}
C {lab_pin.sym} 480 2110 0 0 {name=l397 lab=d_b3}
C {lab_pin.sym} 480 2170 0 0 {name=l398 lab=vss}
C {capa.sym} 600 2140 0 0 {name=Cw_m_b3 value=\{cwire\} m=1}
C {lab_pin.sym} 600 2110 0 0 {name=l399 lab=m_b3}
C {lab_pin.sym} 600 2170 0 0 {name=l400 lab=vss}
C {capa.sym} 720 2140 0 0 {name=Cw_r_b3 value=\{cwire\} m=1}
C {lab_pin.sym} 720 2110 0 0 {name=l401 lab=r_b3}
C {lab_pin.sym} 720 2170 0 0 {name=l402 lab=vss}
C {capa.sym} 840 2140 0 0 {name=Cw_d_s0 value=\{cwire\} m=1}
C {lab_pin.sym} 840 2110 0 0 {name=l403 lab=d_s0}
C {lab_pin.sym} 840 2170 0 0 {name=l404 lab=vss}
C {capa.sym} 960 2140 0 0 {name=Cw_m_s0 value=\{cwire\} m=1}
C {lab_pin.sym} 960 2110 0 0 {name=l405 lab=m_s0}
C {lab_pin.sym} 960 2170 0 0 {name=l406 lab=vss}
C {capa.sym} 1080 2140 0 0 {name=Cw_r_s0 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 2110 0 0 {name=l407 lab=r_s0}
C {lab_pin.sym} 1080 2170 0 0 {name=l408 lab=vss}
C {capa.sym} 0 2260 0 0 {name=Cw_d_s1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2230 0 0 {name=l409 lab=d_s1}
C {lab_pin.sym} 0 2290 0 0 {name=l410 lab=vss}
C {capa.sym} 120 2260 0 0 {name=Cw_m_s1 value=\{cwire\} m=1}
C {lab_pin.sym} 120 2230 0 0 {name=l411 lab=m_s1}
C {lab_pin.sym} 120 2290 0 0 {name=l412 lab=vss}
C {capa.sym} 240 2260 0 0 {name=Cw_r_s1 value=\{cwire\} m=1}
C {lab_pin.sym} 240 2230 0 0 {name=l413 lab=r_s1}
C {lab_pin.sym} 240 2290 0 0 {name=l414 lab=vss}
C {capa.sym} 360 2260 0 0 {name=Cw_d_s2 value=\{cwire\} m=1}
C {lab_pin.sym} 360 2230 0 0 {name=l415 lab=d_s2}
C {lab_pin.sym} 360 2290 0 0 {name=l416 lab=vss}
C {capa.sym} 480 2260 0 0 {name=Cw_m_s2 value=\{cwire\} m=1}
C {lab_pin.sym} 480 2230 0 0 {name=l417 lab=m_s2}
C {lab_pin.sym} 480 2290 0 0 {name=l418 lab=vss}
C {capa.sym} 600 2260 0 0 {name=Cw_r_s2 value=\{cwire\} m=1}
C {lab_pin.sym} 600 2230 0 0 {name=l419 lab=r_s2}
C {lab_pin.sym} 600 2290 0 0 {name=l420 lab=vss}
C {capa.sym} 720 2260 0 0 {name=Cw_d_dummy value=\{cwire\} m=1}
C {lab_pin.sym} 720 2230 0 0 {name=l421 lab=d_dummy}
C {lab_pin.sym} 720 2290 0 0 {name=l422 lab=vss}
C {capa.sym} 840 2260 0 0 {name=Cw_m_dummy value=\{cwire\} m=1}
C {lab_pin.sym} 840 2230 0 0 {name=l423 lab=m_dummy}
C {lab_pin.sym} 840 2290 0 0 {name=l424 lab=vss}
C {capa.sym} 960 2260 0 0 {name=Cw_r_dummy value=\{cwire\} m=1}
C {lab_pin.sym} 960 2230 0 0 {name=l425 lab=r_dummy}
C {lab_pin.sym} 960 2290 0 0 {name=l426 lab=vss}
C {capa.sym} 1080 2260 0 0 {name=Cw_trimb0 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 2230 0 0 {name=l427 lab=trimb0}
C {lab_pin.sym} 1080 2290 0 0 {name=l428 lab=vss}
C {capa.sym} 0 2380 0 0 {name=Cw_trimb1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2350 0 0 {name=l429 lab=trimb1}
C {lab_pin.sym} 0 2410 0 0 {name=l430 lab=vss}
C {capa.sym} 120 2380 0 0 {name=Cw_trimb2 value=\{cwire\} m=1}
C {lab_pin.sym} 120 2350 0 0 {name=l431 lab=trimb2}
C {lab_pin.sym} 120 2410 0 0 {name=l432 lab=vss}
C {capa.sym} 240 2380 0 0 {name=Cw_trimb3 value=\{cwire\} m=1}
C {lab_pin.sym} 240 2350 0 0 {name=l433 lab=trimb3}
C {lab_pin.sym} 240 2410 0 0 {name=l434 lab=vss}
C {capa.sym} 360 2380 0 0 {name=Cw_trimb4 value=\{cwire\} m=1}
C {lab_pin.sym} 360 2350 0 0 {name=l435 lab=trimb4}
C {lab_pin.sym} 360 2410 0 0 {name=l436 lab=vss}
C {capa.sym} 480 2380 0 0 {name=Cw_trimb5 value=\{cwire\} m=1}
C {lab_pin.sym} 480 2350 0 0 {name=l437 lab=trimb5}
C {lab_pin.sym} 480 2410 0 0 {name=l438 lab=vss}
C {capa.sym} 600 2380 0 0 {name=Cw_t0 value=\{cwire\} m=1}
C {lab_pin.sym} 600 2350 0 0 {name=l439 lab=t0}
C {lab_pin.sym} 600 2410 0 0 {name=l440 lab=vss}
C {capa.sym} 720 2380 0 0 {name=Cw_tb0 value=\{cwire\} m=1}
C {lab_pin.sym} 720 2350 0 0 {name=l441 lab=tb0}
C {lab_pin.sym} 720 2410 0 0 {name=l442 lab=vss}
C {capa.sym} 840 2380 0 0 {name=Cw_x_t0 value=\{cwire\} m=1}
C {lab_pin.sym} 840 2350 0 0 {name=l443 lab=x_t0}
C {lab_pin.sym} 840 2410 0 0 {name=l444 lab=vss}
C {capa.sym} 960 2380 0 0 {name=Cw_t2 value=\{cwire\} m=1}
C {lab_pin.sym} 960 2350 0 0 {name=l445 lab=t2}
C {lab_pin.sym} 960 2410 0 0 {name=l446 lab=vss}
C {capa.sym} 1080 2380 0 0 {name=Cw_tb2 value=\{cwire\} m=1}
C {lab_pin.sym} 1080 2350 0 0 {name=l447 lab=tb2}
C {lab_pin.sym} 1080 2410 0 0 {name=l448 lab=vss}
C {capa.sym} 0 2500 0 0 {name=Cw_y_t2 value=\{cwire\} m=1}
C {lab_pin.sym} 0 2470 0 0 {name=l449 lab=y_t2}
C {lab_pin.sym} 0 2530 0 0 {name=l450 lab=vss}
