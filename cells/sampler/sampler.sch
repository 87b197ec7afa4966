v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler.sch : StrongARM sampler, PMOS input, NOR latch} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -210 0 0 {name=p_q lab=q}
C {opin.sym} -400 -180 0 0 {name=p_qb lab=qb}
C {iopin.sym} -400 -150 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
T {clock inverter} -40 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Np_ckb l=20e-9 nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=clk}
T {2 fins: the reset edge has slack} 110 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 -190 0 0 {name=Nn_ckb l=20e-9 nfin=3}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -190 0 0 {name=l8 lab=clk}
T {3 fins: fast tail turn-on, lean clk pin} 110 -200 0 0 0.2 0.2 {}
T {tail and input pair} 520 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 560 -300 0 0 {name=Np_tail l=20e-9 nfin=8}
C {lab_pin.sym} 580 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 580 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 540 -300 0 0 {name=l12 lab=ckb}
T {8 fins: 10 mV resolves in 87 ps at ss_hot} 670 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 -190 0 0 {name=Np_inp l=20e-9 nfin=8}
C {lab_pin.sym} 580 -220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 580 -190 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 580 -160 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 540 -190 0 0 {name=l16 lab=inp}
T {8 fins: 0.5 fF input, 7.5 mV pair sigma} 670 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 -80 0 0 {name=Np_inn l=20e-9 nfin=8}
C {lab_pin.sym} 580 -110 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 580 -80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -50 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 540 -80 0 0 {name=l20 lab=inn}
T {matches Np_inp, drives the outp side} 670 -90 0 0 0.2 0.2 {}
T {regeneration} 1080 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 1120 -300 0 0 {name=Np_outn l=20e-9 nfin=4}
C {lab_pin.sym} 1140 -330 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 1140 -300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1140 -270 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1100 -300 0 0 {name=l24 lab=outp}
T {4 fins: cross pair} 1230 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 -190 0 0 {name=Np_outp l=20e-9 nfin=4}
C {lab_pin.sym} 1140 -220 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 1140 -190 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1140 -160 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1100 -190 0 0 {name=l28 lab=outn}
T {matches Np_outn} 1230 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 -80 0 0 {name=Nn_outn l=20e-9 nfin=4}
C {lab_pin.sym} 1140 -110 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1140 -80 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1140 -50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 -80 0 0 {name=l32 lab=outp}
T {4 fins: cross pair} 1230 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 30 0 0 {name=Nn_outp l=20e-9 nfin=4}
C {lab_pin.sym} 1140 0 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1140 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1140 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 30 0 0 {name=l36 lab=outn}
T {matches Nn_outn} 1230 20 0 0 0.2 0.2 {}
T {reset to ground} 1640 -360 0 0 0.25 0.25 {}
C {devices/nfet_lvt.sym} 1680 -300 0 0 {name=Nn_rst_outn l=20e-9 nfin=2}
C {lab_pin.sym} 1700 -330 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1700 -300 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1700 -270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1660 -300 0 0 {name=l40 lab=ckb}
T {2 fins: clears within half a period} 1790 -310 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 -190 0 0 {name=Nn_rst_outp l=20e-9 nfin=2}
C {lab_pin.sym} 1700 -220 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1700 -190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1700 -160 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1660 -190 0 0 {name=l44 lab=ckb}
T {matches Nn_rst_outn} 1790 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 -80 0 0 {name=Nn_rst_xn l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -110 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 1700 -80 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1700 -50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1660 -80 0 0 {name=l48 lab=ckb}
T {1 fin: clears the stack, no memory} 1790 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 30 0 0 {name=Nn_rst_xp l=20e-9 nfin=1}
C {lab_pin.sym} 1700 0 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 1700 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1700 60 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1660 30 0 0 {name=l52 lab=ckb}
T {matches Nn_rst_xn} 1790 20 0 0 0.2 0.2 {}
T {NOR latch, q side} -40 -80 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 0 -20 0 0 {name=Np_q_rst l=20e-9 nfin=4}
C {lab_pin.sym} 20 -50 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 -20 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 10 0 1 {name=l55 lab=q_mid}
C {lab_pin.sym} -20 -20 0 0 {name=l56 lab=outn}
T {4 fins: series pull-up} 110 -30 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 90 0 0 {name=Np_q_hold l=20e-9 nfin=4}
C {lab_pin.sym} 20 60 0 1 {name=l57 lab=q_mid}
C {lab_pin.sym} 20 90 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l59 lab=q}
C {lab_pin.sym} -20 90 0 0 {name=l60 lab=qb}
T {series with Np_q_rst} 110 80 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 200 0 0 {name=Nn_q_rst l=20e-9 nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l61 lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l64 lab=outn}
T {2 fins: outn clears q} 110 190 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 0 310 0 0 {name=Nn_q_hold l=20e-9 nfin=2}
C {lab_pin.sym} 20 280 0 1 {name=l65 lab=q}
C {lab_pin.sym} 20 310 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -20 310 0 0 {name=l68 lab=qb}
T {matches Nn_q_rst} 110 300 0 0 0.2 0.2 {}
T {NOR latch, qb side} 520 30 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 560 90 0 0 {name=Np_qb_set l=20e-9 nfin=4}
C {lab_pin.sym} 580 60 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 90 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l71 lab=qb_mid}
C {lab_pin.sym} 540 90 0 0 {name=l72 lab=outp}
T {matches Np_q_rst} 670 80 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 200 0 0 {name=Np_qb_hold l=20e-9 nfin=4}
C {lab_pin.sym} 580 170 0 1 {name=l73 lab=qb_mid}
C {lab_pin.sym} 580 200 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 580 230 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 540 200 0 0 {name=l76 lab=q}
T {series with Np_qb_set} 670 190 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 310 0 0 {name=Nn_qb_set l=20e-9 nfin=2}
C {lab_pin.sym} 580 280 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 580 310 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 310 0 0 {name=l80 lab=outp}
T {outp sets q} 670 300 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 420 0 0 {name=Nn_qb_hold l=20e-9 nfin=2}
C {lab_pin.sym} 580 390 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 580 420 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 450 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l84 lab=q}
T {matches Nn_qb_set} 670 410 0 0 0.2 0.2 {}
T {wire loads and capacitors} -40 590 0 0 0.25 0.25 {}
C {capa.sym} 0 670 0 0 {name=Cw_ckb value=\{cwire\} m=1}
C {lab_pin.sym} 0 640 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 0 700 0 0 {name=l86 lab=vss}
C {capa.sym} 120 670 0 0 {name=Cw_tail value=\{cwire\} m=1}
C {lab_pin.sym} 120 640 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 120 700 0 0 {name=l88 lab=vss}
C {capa.sym} 240 670 0 0 {name=Cw_xn value=\{cwire\} m=1}
C {lab_pin.sym} 240 640 0 0 {name=l89 lab=xn}
C {lab_pin.sym} 240 700 0 0 {name=l90 lab=vss}
C {capa.sym} 360 670 0 0 {name=Cw_xp value=\{cwire\} m=1}
C {lab_pin.sym} 360 640 0 0 {name=l91 lab=xp}
C {lab_pin.sym} 360 700 0 0 {name=l92 lab=vss}
C {capa.sym} 480 670 0 0 {name=Cw_outn value=\{cwire\} m=1}
C {lab_pin.sym} 480 640 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 480 700 0 0 {name=l94 lab=vss}
C {capa.sym} 600 670 0 0 {name=Cw_outp value=\{cwire\} m=1}
C {lab_pin.sym} 600 640 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 600 700 0 0 {name=l96 lab=vss}
C {capa.sym} 720 670 0 0 {name=Cw_q_mid value=\{cwire\} m=1}
C {lab_pin.sym} 720 640 0 0 {name=l97 lab=q_mid}
C {lab_pin.sym} 720 700 0 0 {name=l98 lab=vss}
C {capa.sym} 840 670 0 0 {name=Cw_qb_mid value=\{cwire\} m=1}
C {lab_pin.sym} 840 640 0 0 {name=l99 lab=qb_mid}
C {lab_pin.sym} 840 700 0 0 {name=l100 lab=vss}
C {capa.sym} 960 670 0 0 {name=Cw_q value=\{cwire\} m=1}
C {lab_pin.sym} 960 640 0 0 {name=l101 lab=q}
C {lab_pin.sym} 960 700 0 0 {name=l102 lab=vss}
C {capa.sym} 1080 670 0 0 {name=Cw_qb value=\{cwire\} m=1}
C {lab_pin.sym} 1080 640 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 1080 700 0 0 {name=l104 lab=vss}
