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
C {ipin.sym} -400 -225 0 0 {name=p_trim lab=trim[4:0]}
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
T {8 fins: 10 mV resolves in 117 ps at ss_hot} 670 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 -190 0 0 {name=Np_inp l=20e-9 nfin=12}
C {lab_pin.sym} 580 -220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 580 -190 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 580 -160 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 540 -190 0 0 {name=l16 lab=inp}
T {12 fins: 6.1 mV pair sigma, inside the trim range} 670 -200 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 -80 0 0 {name=Np_inn l=20e-9 nfin=12}
C {lab_pin.sym} 580 -110 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 580 -80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -50 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 540 -80 0 0 {name=l20 lab=inn}
T {12 fins: equal load on both comparator outputs} 670 -90 0 0 0.2 0.2 {}
T {regeneration} 1080 -360 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 1120 -300 0 0 {name=Np_outn l=20e-9 nfin=12}
C {lab_pin.sym} 1140 -330 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 1140 -300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1140 -270 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1100 -300 0 0 {name=l24 lab=outp}
T {12 fins: cuts its share of the offset to 3.2 mV} 1230 -310 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1120 -190 0 0 {name=Np_outp l=20e-9 nfin=12}
C {lab_pin.sym} 1140 -220 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 1140 -190 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1140 -160 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1100 -190 0 0 {name=l28 lab=outn}
T {12 fins: a symmetric latch has no built-in offset} 1230 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 -80 0 0 {name=Nn_outn l=20e-9 nfin=4}
C {lab_pin.sym} 1140 -110 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1140 -80 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1140 -50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 -80 0 0 {name=l32 lab=outp}
T {4 fins: regenerates within half a period} 1230 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1120 30 0 0 {name=Nn_outp l=20e-9 nfin=4}
C {lab_pin.sym} 1140 0 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1140 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1140 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 30 0 0 {name=l36 lab=outn}
T {4 fins: symmetric with the outn side} 1230 20 0 0 0.2 0.2 {}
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
T {2 fins: clears outp as fast as outn} 1790 -200 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 -80 0 0 {name=Nn_rst_xn l=20e-9 nfin=1}
C {lab_pin.sym} 1700 -110 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 1700 -80 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1700 -50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1660 -80 0 0 {name=l48 lab=ckb}
T {1 fin: clears the stack and sinks the trim current} 1790 -90 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1680 30 0 0 {name=Nn_rst_xp l=20e-9 nfin=1}
C {lab_pin.sym} 1700 0 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 1700 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1700 60 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1660 30 0 0 {name=l52 lab=ckb}
T {1 fin: same reset level as xn} 1790 20 0 0 0.2 0.2 {}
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
T {4 fins: with Np_q_rst sets the rise of q} 110 80 0 0 0.2 0.2 {}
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
T {2 fins: holds q low while qb is high} 110 300 0 0 0.2 0.2 {}
T {NOR latch, qb side} 520 30 0 0 0.25 0.25 {}
C {devices/pfet_lvt.sym} 560 90 0 0 {name=Np_qb_set l=20e-9 nfin=4}
C {lab_pin.sym} 580 60 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 90 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l71 lab=qb_mid}
C {lab_pin.sym} 540 90 0 0 {name=l72 lab=outp}
T {4 fins: qb rises as fast as q} 670 80 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 560 200 0 0 {name=Np_qb_hold l=20e-9 nfin=4}
C {lab_pin.sym} 580 170 0 1 {name=l73 lab=qb_mid}
C {lab_pin.sym} 580 200 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 580 230 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 540 200 0 0 {name=l76 lab=q}
T {4 fins: with Np_qb_set sets the rise of qb} 670 190 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 310 0 0 {name=Nn_qb_set l=20e-9 nfin=2}
C {lab_pin.sym} 580 280 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 580 310 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 310 0 0 {name=l80 lab=outp}
T {2 fins: outp clears qb, which sets q} 670 300 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 560 420 0 0 {name=Nn_qb_hold l=20e-9 nfin=2}
C {lab_pin.sym} 580 390 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 580 420 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 450 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l84 lab=q}
T {2 fins: holds qb low while q is high} 670 410 0 0 0.2 0.2 {}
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
T {offset trim} 2200 -360 0 0 0.25 0.25 {}
T {Each bit drives a resistor pair through two inverters: trim high sends vdd into xn and} 2200 -330 0 0 0.2 0.2 {}
T {ground through the other into xp, so xn charges ahead and the threshold rises. trim[4]} 2200 -310 0 0 0.2 0.2 {}
T {steers the other way with sixteen times the current. Code c moves the threshold} 2200 -290 0 0 0.2 0.2 {}
T {by c + 1/2 steps, and the total current into xn and xp never changes with the code.} 2200 -270 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2200 -200 0 0 {name=Np_trimb0 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 -230 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 2220 -200 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2220 -170 0 1 {name=l202 lab=trimb0}
C {lab_pin.sym} 2180 -200 0 0 {name=l203 lab=trim[0]}
T {1 fin: drop under 5 % of the resistor} 2310 -210 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2200 -90 0 0 {name=Nn_trimb0 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 -120 0 1 {name=l204 lab=trimb0}
C {lab_pin.sym} 2220 -90 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2220 -60 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2180 -90 0 0 {name=l207 lab=trim[0]}
T {sinks the low end with the same drop} 2310 -100 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2200 50 0 0 {name=Np_trimt0 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 20 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 2220 50 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2220 80 0 1 {name=l210 lab=trimt0}
C {lab_pin.sym} 2180 50 0 0 {name=l211 lab=trimb0}
T {drives its end as hard as trimb does} 2310 40 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2200 160 0 0 {name=Nn_trimt0 l=20e-9 nfin=1}
C {lab_pin.sym} 2220 130 0 1 {name=l212 lab=trimt0}
C {lab_pin.sym} 2220 160 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2220 190 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2180 160 0 0 {name=l215 lab=trimb0}
T {sinks its end as hard as trimb does} 2310 150 0 0 0.2 0.2 {}
C {res.sym} 2200 300 0 0 {name=Rtrimn0 value=\{1900000*rscale\} m=1}
C {lab_pin.sym} 2200 270 0 0 {name=l216 lab=trimt0}
C {lab_pin.sym} 2200 330 0 0 {name=l217 lab=xn}
C {res.sym} 2200 460 0 0 {name=Rtrimp0 value=\{1900000*rscale\} m=1}
C {lab_pin.sym} 2200 430 0 0 {name=l218 lab=trimb0}
C {lab_pin.sym} 2200 490 0 0 {name=l219 lab=xp}
T {sets the step, 2.5 mV at tt} 2310 300 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2720 -200 0 0 {name=Np_trimb1 l=20e-9 nfin=1}
C {lab_pin.sym} 2740 -230 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 2740 -200 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 2740 -170 0 1 {name=l222 lab=trimb1}
C {lab_pin.sym} 2700 -200 0 0 {name=l223 lab=trim[1]}
T {1 fin: drop under 5 % of the resistor} 2830 -210 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2720 -90 0 0 {name=Nn_trimb1 l=20e-9 nfin=1}
C {lab_pin.sym} 2740 -120 0 1 {name=l224 lab=trimb1}
C {lab_pin.sym} 2740 -90 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2740 -60 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 2700 -90 0 0 {name=l227 lab=trim[1]}
T {sinks the low end with the same drop} 2830 -100 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2720 50 0 0 {name=Np_trimt1 l=20e-9 nfin=1}
C {lab_pin.sym} 2740 20 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 2740 50 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2740 80 0 1 {name=l230 lab=trimt1}
C {lab_pin.sym} 2700 50 0 0 {name=l231 lab=trimb1}
T {drives its end as hard as trimb does} 2830 40 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2720 160 0 0 {name=Nn_trimt1 l=20e-9 nfin=1}
C {lab_pin.sym} 2740 130 0 1 {name=l232 lab=trimt1}
C {lab_pin.sym} 2740 160 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2740 190 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 2700 160 0 0 {name=l235 lab=trimb1}
T {sinks its end as hard as trimb does} 2830 150 0 0 0.2 0.2 {}
C {res.sym} 2720 300 0 0 {name=Rtrimn1 value=\{950000*rscale\} m=1}
C {lab_pin.sym} 2720 270 0 0 {name=l236 lab=trimt1}
C {lab_pin.sym} 2720 330 0 0 {name=l237 lab=xn}
C {res.sym} 2720 460 0 0 {name=Rtrimp1 value=\{950000*rscale\} m=1}
C {lab_pin.sym} 2720 430 0 0 {name=l238 lab=trimb1}
C {lab_pin.sym} 2720 490 0 0 {name=l239 lab=xp}
T {2 steps} 2830 300 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 3240 -200 0 0 {name=Np_trimb2 l=20e-9 nfin=1}
C {lab_pin.sym} 3260 -230 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 3260 -200 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3260 -170 0 1 {name=l242 lab=trimb2}
C {lab_pin.sym} 3220 -200 0 0 {name=l243 lab=trim[2]}
T {1 fin: drop under 5 % of the resistor} 3350 -210 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3240 -90 0 0 {name=Nn_trimb2 l=20e-9 nfin=1}
C {lab_pin.sym} 3260 -120 0 1 {name=l244 lab=trimb2}
C {lab_pin.sym} 3260 -90 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 3260 -60 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 3220 -90 0 0 {name=l247 lab=trim[2]}
T {sinks the low end with the same drop} 3350 -100 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 3240 50 0 0 {name=Np_trimt2 l=20e-9 nfin=1}
C {lab_pin.sym} 3260 20 0 1 {name=l248 lab=vdd}
C {lab_pin.sym} 3260 50 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3260 80 0 1 {name=l250 lab=trimt2}
C {lab_pin.sym} 3220 50 0 0 {name=l251 lab=trimb2}
T {drives its end as hard as trimb does} 3350 40 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3240 160 0 0 {name=Nn_trimt2 l=20e-9 nfin=1}
C {lab_pin.sym} 3260 130 0 1 {name=l252 lab=trimt2}
C {lab_pin.sym} 3260 160 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 3260 190 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 3220 160 0 0 {name=l255 lab=trimb2}
T {sinks its end as hard as trimb does} 3350 150 0 0 0.2 0.2 {}
C {res.sym} 3240 300 0 0 {name=Rtrimn2 value=\{475000*rscale\} m=1}
C {lab_pin.sym} 3240 270 0 0 {name=l256 lab=trimt2}
C {lab_pin.sym} 3240 330 0 0 {name=l257 lab=xn}
C {res.sym} 3240 460 0 0 {name=Rtrimp2 value=\{475000*rscale\} m=1}
C {lab_pin.sym} 3240 430 0 0 {name=l258 lab=trimb2}
C {lab_pin.sym} 3240 490 0 0 {name=l259 lab=xp}
T {4 steps} 3350 300 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 3760 -200 0 0 {name=Np_trimb3 l=20e-9 nfin=2}
C {lab_pin.sym} 3780 -230 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 3780 -200 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 3780 -170 0 1 {name=l262 lab=trimb3}
C {lab_pin.sym} 3740 -200 0 0 {name=l263 lab=trim[3]}
T {2 fins: drop under 5 % of the resistor} 3870 -210 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3760 -90 0 0 {name=Nn_trimb3 l=20e-9 nfin=2}
C {lab_pin.sym} 3780 -120 0 1 {name=l264 lab=trimb3}
C {lab_pin.sym} 3780 -90 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 3780 -60 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 3740 -90 0 0 {name=l267 lab=trim[3]}
T {sinks the low end with the same drop} 3870 -100 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 3760 50 0 0 {name=Np_trimt3 l=20e-9 nfin=2}
C {lab_pin.sym} 3780 20 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 3780 50 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 3780 80 0 1 {name=l270 lab=trimt3}
C {lab_pin.sym} 3740 50 0 0 {name=l271 lab=trimb3}
T {drives its end as hard as trimb does} 3870 40 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 3760 160 0 0 {name=Nn_trimt3 l=20e-9 nfin=2}
C {lab_pin.sym} 3780 130 0 1 {name=l272 lab=trimt3}
C {lab_pin.sym} 3780 160 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3780 190 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 3740 160 0 0 {name=l275 lab=trimb3}
T {sinks its end as hard as trimb does} 3870 150 0 0 0.2 0.2 {}
C {res.sym} 3760 300 0 0 {name=Rtrimn3 value=\{237500*rscale\} m=1}
C {lab_pin.sym} 3760 270 0 0 {name=l276 lab=trimt3}
C {lab_pin.sym} 3760 330 0 0 {name=l277 lab=xn}
C {res.sym} 3760 460 0 0 {name=Rtrimp3 value=\{237500*rscale\} m=1}
C {lab_pin.sym} 3760 430 0 0 {name=l278 lab=trimb3}
C {lab_pin.sym} 3760 490 0 0 {name=l279 lab=xp}
T {8 steps} 3870 300 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 4280 -200 0 0 {name=Np_trimb4 l=20e-9 nfin=4}
C {lab_pin.sym} 4300 -230 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 4300 -200 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 4300 -170 0 1 {name=l282 lab=trimb4}
C {lab_pin.sym} 4260 -200 0 0 {name=l283 lab=trim[4]}
T {4 fins: drop under 5 % of the resistor} 4390 -210 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4280 -90 0 0 {name=Nn_trimb4 l=20e-9 nfin=4}
C {lab_pin.sym} 4300 -120 0 1 {name=l284 lab=trimb4}
C {lab_pin.sym} 4300 -90 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 4300 -60 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 4260 -90 0 0 {name=l287 lab=trim[4]}
T {sinks the low end with the same drop} 4390 -100 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 4280 50 0 0 {name=Np_trimt4 l=20e-9 nfin=4}
C {lab_pin.sym} 4300 20 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 4300 50 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 4300 80 0 1 {name=l290 lab=trimt4}
C {lab_pin.sym} 4260 50 0 0 {name=l291 lab=trimb4}
T {drives its end as hard as trimb does} 4390 40 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 4280 160 0 0 {name=Nn_trimt4 l=20e-9 nfin=4}
C {lab_pin.sym} 4300 130 0 1 {name=l292 lab=trimt4}
C {lab_pin.sym} 4300 160 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 4300 190 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 4260 160 0 0 {name=l295 lab=trimb4}
T {sinks its end as hard as trimb does} 4390 150 0 0 0.2 0.2 {}
C {res.sym} 4280 300 0 0 {name=Rtrimn4 value=\{118750*rscale\} m=1}
C {lab_pin.sym} 4280 270 0 0 {name=l296 lab=trimb4}
C {lab_pin.sym} 4280 330 0 0 {name=l297 lab=xn}
C {res.sym} 4280 460 0 0 {name=Rtrimp4 value=\{118750*rscale\} m=1}
C {lab_pin.sym} 4280 430 0 0 {name=l298 lab=trimt4}
C {lab_pin.sym} 4280 490 0 0 {name=l299 lab=xp}
T {16 steps, steered the other way} 4390 300 0 0 0.2 0.2 {}
C {capa.sym} 1200 670 0 0 {name=Cw_trimb0 value=\{cwire\} m=1}
C {lab_pin.sym} 1200 640 0 0 {name=l300 lab=trimb0}
C {lab_pin.sym} 1200 700 0 0 {name=l301 lab=vss}
C {capa.sym} 1320 670 0 0 {name=Cw_trimb1 value=\{cwire\} m=1}
C {lab_pin.sym} 1320 640 0 0 {name=l302 lab=trimb1}
C {lab_pin.sym} 1320 700 0 0 {name=l303 lab=vss}
C {capa.sym} 1440 670 0 0 {name=Cw_trimb2 value=\{cwire\} m=1}
C {lab_pin.sym} 1440 640 0 0 {name=l304 lab=trimb2}
C {lab_pin.sym} 1440 700 0 0 {name=l305 lab=vss}
C {capa.sym} 1560 670 0 0 {name=Cw_trimb3 value=\{cwire\} m=1}
C {lab_pin.sym} 1560 640 0 0 {name=l306 lab=trimb3}
C {lab_pin.sym} 1560 700 0 0 {name=l307 lab=vss}
C {capa.sym} 1680 670 0 0 {name=Cw_trimb4 value=\{cwire\} m=1}
C {lab_pin.sym} 1680 640 0 0 {name=l308 lab=trimb4}
C {lab_pin.sym} 1680 700 0 0 {name=l309 lab=vss}
C {capa.sym} 1800 670 0 0 {name=Cw_trimt0 value=\{cwire\} m=1}
C {lab_pin.sym} 1800 640 0 0 {name=l310 lab=trimt0}
C {lab_pin.sym} 1800 700 0 0 {name=l311 lab=vss}
C {capa.sym} 1920 670 0 0 {name=Cw_trimt1 value=\{cwire\} m=1}
C {lab_pin.sym} 1920 640 0 0 {name=l312 lab=trimt1}
C {lab_pin.sym} 1920 700 0 0 {name=l313 lab=vss}
C {capa.sym} 2040 670 0 0 {name=Cw_trimt2 value=\{cwire\} m=1}
C {lab_pin.sym} 2040 640 0 0 {name=l314 lab=trimt2}
C {lab_pin.sym} 2040 700 0 0 {name=l315 lab=vss}
C {capa.sym} 2160 670 0 0 {name=Cw_trimt3 value=\{cwire\} m=1}
C {lab_pin.sym} 2160 640 0 0 {name=l316 lab=trimt3}
C {lab_pin.sym} 2160 700 0 0 {name=l317 lab=vss}
C {capa.sym} 2280 670 0 0 {name=Cw_trimt4 value=\{cwire\} m=1}
C {lab_pin.sym} 2280 640 0 0 {name=l318 lab=trimt4}
C {lab_pin.sym} 2280 700 0 0 {name=l319 lab=vss}
