v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_stage.sch : delay-line stage with switched loads} -400 -560 0 0 0.4 0.4 {}
T {A load is switched in when its code bit is low. Each load is split equally between mid and out,} -400 -520 0 0 0.2 0.2 {}
T {so every edge charges one loaded node through a PMOS and discharges the other through an NMOS.} -400 -500 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 0 -300 0 0 {name=Np1 l=20e-9 nfin=3}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=mid}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=in}
T {3 fins: rise matches 2-fin fall} 40 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 0 -120 0 0 {name=Nn1 l=20e-9 nfin=2}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -120 0 0 {name=l8 lab=in}
T {2 fins: with the loads sets the step} 40 -180 0 0 0.18 0.18 {}
C {devices/pfet_lvt.sym} 400 -300 0 0 {name=Np2 l=20e-9 nfin=3}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=out}
C {lab_pin.sym} 380 -300 0 0 {name=l12 lab=mid}
T {same as Np1} 440 -360 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 400 -120 0 0 {name=Nn2 l=20e-9 nfin=2}
C {lab_pin.sym} 420 -150 0 1 {name=l13 lab=out}
C {lab_pin.sym} 420 -120 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 -120 0 0 {name=l16 lab=mid}
T {same as Nn1} 440 -180 0 0 0.18 0.18 {}
C {devices/nfet_lvt.sym} 800 -300 0 0 {name=Nvm4 l=20e-9 nfin=40}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=mid_s4}
C {lab_pin.sym} 820 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=mid_s4}
C {lab_pin.sym} 780 -300 0 0 {name=l20 lab=mid}
T {40 fins: 8 steps} 840 -360 0 0 0.18 0.18 {}
C {res.sym} 960 -300 0 0 {name=Rm4 value=\{10*rscale\} m=1}
C {lab_pin.sym} 960 -330 0 0 {name=l21 lab=mid_s4}
C {lab_pin.sym} 960 -270 0 0 {name=l22 lab=code[4]}
C {devices/nfet_lvt.sym} 800 -80 0 0 {name=Nvo4 l=20e-9 nfin=40}
C {lab_pin.sym} 820 -110 0 1 {name=l23 lab=out_s4}
C {lab_pin.sym} 820 -80 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 820 -50 0 1 {name=l25 lab=out_s4}
C {lab_pin.sym} 780 -80 0 0 {name=l26 lab=out}
T {40 fins: 8 steps} 840 -140 0 0 0.18 0.18 {}
C {res.sym} 960 -80 0 0 {name=Ro4 value=\{10*rscale\} m=1}
C {lab_pin.sym} 960 -110 0 0 {name=l27 lab=out_s4}
C {lab_pin.sym} 960 -50 0 0 {name=l28 lab=code[4]}
C {devices/nfet_lvt.sym} 1220 -300 0 0 {name=Nvm3 l=20e-9 nfin=20}
C {lab_pin.sym} 1240 -330 0 1 {name=l29 lab=mid_s3}
C {lab_pin.sym} 1240 -300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1240 -270 0 1 {name=l31 lab=mid_s3}
C {lab_pin.sym} 1200 -300 0 0 {name=l32 lab=mid}
T {20 fins: 4 steps} 1260 -360 0 0 0.18 0.18 {}
C {res.sym} 1380 -300 0 0 {name=Rm3 value=\{10*rscale\} m=1}
C {lab_pin.sym} 1380 -330 0 0 {name=l33 lab=mid_s3}
C {lab_pin.sym} 1380 -270 0 0 {name=l34 lab=code[3]}
C {devices/nfet_lvt.sym} 1220 -80 0 0 {name=Nvo3 l=20e-9 nfin=20}
C {lab_pin.sym} 1240 -110 0 1 {name=l35 lab=out_s3}
C {lab_pin.sym} 1240 -80 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1240 -50 0 1 {name=l37 lab=out_s3}
C {lab_pin.sym} 1200 -80 0 0 {name=l38 lab=out}
T {20 fins: 4 steps} 1260 -140 0 0 0.18 0.18 {}
C {res.sym} 1380 -80 0 0 {name=Ro3 value=\{10*rscale\} m=1}
C {lab_pin.sym} 1380 -110 0 0 {name=l39 lab=out_s3}
C {lab_pin.sym} 1380 -50 0 0 {name=l40 lab=code[3]}
C {devices/nfet_lvt.sym} 1640 -300 0 0 {name=Nvm2 l=20e-9 nfin=10}
C {lab_pin.sym} 1660 -330 0 1 {name=l41 lab=mid_s2}
C {lab_pin.sym} 1660 -300 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1660 -270 0 1 {name=l43 lab=mid_s2}
C {lab_pin.sym} 1620 -300 0 0 {name=l44 lab=mid}
T {10 fins: 2 steps} 1680 -360 0 0 0.18 0.18 {}
C {res.sym} 1800 -300 0 0 {name=Rm2 value=\{10*rscale\} m=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l45 lab=mid_s2}
C {lab_pin.sym} 1800 -270 0 0 {name=l46 lab=code[2]}
C {devices/nfet_lvt.sym} 1640 -80 0 0 {name=Nvo2 l=20e-9 nfin=10}
C {lab_pin.sym} 1660 -110 0 1 {name=l47 lab=out_s2}
C {lab_pin.sym} 1660 -80 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1660 -50 0 1 {name=l49 lab=out_s2}
C {lab_pin.sym} 1620 -80 0 0 {name=l50 lab=out}
T {10 fins: 2 steps} 1680 -140 0 0 0.18 0.18 {}
C {res.sym} 1800 -80 0 0 {name=Ro2 value=\{10*rscale\} m=1}
C {lab_pin.sym} 1800 -110 0 0 {name=l51 lab=out_s2}
C {lab_pin.sym} 1800 -50 0 0 {name=l52 lab=code[2]}
C {devices/nfet_lvt.sym} 2060 -300 0 0 {name=Nvm1 l=20e-9 nfin=5}
C {lab_pin.sym} 2080 -330 0 1 {name=l53 lab=mid_s1}
C {lab_pin.sym} 2080 -300 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2080 -270 0 1 {name=l55 lab=mid_s1}
C {lab_pin.sym} 2040 -300 0 0 {name=l56 lab=mid}
T {5 fins: 1 step} 2100 -360 0 0 0.18 0.18 {}
C {res.sym} 2220 -300 0 0 {name=Rm1 value=\{10*rscale\} m=1}
C {lab_pin.sym} 2220 -330 0 0 {name=l57 lab=mid_s1}
C {lab_pin.sym} 2220 -270 0 0 {name=l58 lab=code[1]}
C {devices/nfet_lvt.sym} 2060 -80 0 0 {name=Nvo1 l=20e-9 nfin=5}
C {lab_pin.sym} 2080 -110 0 1 {name=l59 lab=out_s1}
C {lab_pin.sym} 2080 -80 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2080 -50 0 1 {name=l61 lab=out_s1}
C {lab_pin.sym} 2040 -80 0 0 {name=l62 lab=out}
T {5 fins: 1 step} 2100 -140 0 0 0.18 0.18 {}
C {res.sym} 2220 -80 0 0 {name=Ro1 value=\{10*rscale\} m=1}
C {lab_pin.sym} 2220 -110 0 0 {name=l63 lab=out_s1}
C {lab_pin.sym} 2220 -50 0 0 {name=l64 lab=code[1]}
C {devices/nfet_lvt.sym} 2480 -300 0 0 {name=Nvm0 l=20e-9 nfin=5}
C {lab_pin.sym} 2500 -330 0 1 {name=l65 lab=mid_s0}
C {lab_pin.sym} 2500 -300 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2500 -270 0 1 {name=l67 lab=mid_s0}
C {lab_pin.sym} 2460 -300 0 0 {name=l68 lab=mid}
T {5 fins: 1 step} 2520 -360 0 0 0.18 0.18 {}
C {res.sym} 2640 -300 0 0 {name=Rm0 value=\{10*rscale\} m=1}
C {lab_pin.sym} 2640 -330 0 0 {name=l69 lab=mid_s0}
C {lab_pin.sym} 2640 -270 0 0 {name=l70 lab=code[0]}
C {devices/nfet_lvt.sym} 2480 -80 0 0 {name=Nvo0 l=20e-9 nfin=5}
C {lab_pin.sym} 2500 -110 0 1 {name=l71 lab=out_s0}
C {lab_pin.sym} 2500 -80 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2500 -50 0 1 {name=l73 lab=out_s0}
C {lab_pin.sym} 2460 -80 0 0 {name=l74 lab=out}
T {5 fins: 1 step} 2520 -140 0 0 0.18 0.18 {}
C {res.sym} 2640 -80 0 0 {name=Ro0 value=\{10*rscale\} m=1}
C {lab_pin.sym} 2640 -110 0 0 {name=l75 lab=out_s0}
C {lab_pin.sym} 2640 -50 0 0 {name=l76 lab=code[0]}
T {NMOS varactors: with source and drain at 0 V the channel forms once the node passes Vth.} 800 -460 0 0 0.2 0.2 {}
T {A step is 5 fins: at 6 fins the line at full code lost clock pulses at ss_hot under mismatch,} 800 -520 0 0 0.2 0.2 {}
T {and 5 still gives 1.5 UI of range at ff_cold.} 800 -500 0 0 0.2 0.2 {}
T {Source and drain reach the code bit through a 10 ohm strap. Tied straight to a driven net,} 800 -440 0 0 0.2 0.2 {}
T {these devices leave ngspice with a singular matrix at the operating point.} 800 -420 0 0 0.2 0.2 {}
C {capa.sym} 800 160 0 0 {name=Cw_mid value=\{cwire\} m=1}
C {lab_pin.sym} 800 130 0 0 {name=l77 lab=mid}
C {lab_pin.sym} 800 190 0 0 {name=l78 lab=vss}
C {capa.sym} 960 160 0 0 {name=Cw_out value=\{cwire\} m=1}
C {lab_pin.sym} 960 130 0 0 {name=l79 lab=out}
C {lab_pin.sym} 960 190 0 0 {name=l80 lab=vss}
C {capa.sym} 1120 160 0 0 {name=Cw_mid_s4 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 130 0 0 {name=l81 lab=mid_s4}
C {lab_pin.sym} 1120 190 0 0 {name=l82 lab=vss}
C {capa.sym} 1280 160 0 0 {name=Cw_mid_s3 value=\{cwire\} m=1}
C {lab_pin.sym} 1280 130 0 0 {name=l83 lab=mid_s3}
C {lab_pin.sym} 1280 190 0 0 {name=l84 lab=vss}
C {capa.sym} 1440 160 0 0 {name=Cw_mid_s2 value=\{cwire\} m=1}
C {lab_pin.sym} 1440 130 0 0 {name=l85 lab=mid_s2}
C {lab_pin.sym} 1440 190 0 0 {name=l86 lab=vss}
C {capa.sym} 1600 160 0 0 {name=Cw_mid_s1 value=\{cwire\} m=1}
C {lab_pin.sym} 1600 130 0 0 {name=l87 lab=mid_s1}
C {lab_pin.sym} 1600 190 0 0 {name=l88 lab=vss}
C {capa.sym} 1760 160 0 0 {name=Cw_mid_s0 value=\{cwire\} m=1}
C {lab_pin.sym} 1760 130 0 0 {name=l89 lab=mid_s0}
C {lab_pin.sym} 1760 190 0 0 {name=l90 lab=vss}
C {capa.sym} 1920 160 0 0 {name=Cw_out_s4 value=\{cwire\} m=1}
C {lab_pin.sym} 1920 130 0 0 {name=l91 lab=out_s4}
C {lab_pin.sym} 1920 190 0 0 {name=l92 lab=vss}
C {capa.sym} 2080 160 0 0 {name=Cw_out_s3 value=\{cwire\} m=1}
C {lab_pin.sym} 2080 130 0 0 {name=l93 lab=out_s3}
C {lab_pin.sym} 2080 190 0 0 {name=l94 lab=vss}
C {capa.sym} 2240 160 0 0 {name=Cw_out_s2 value=\{cwire\} m=1}
C {lab_pin.sym} 2240 130 0 0 {name=l95 lab=out_s2}
C {lab_pin.sym} 2240 190 0 0 {name=l96 lab=vss}
C {capa.sym} 2400 160 0 0 {name=Cw_out_s1 value=\{cwire\} m=1}
C {lab_pin.sym} 2400 130 0 0 {name=l97 lab=out_s1}
C {lab_pin.sym} 2400 190 0 0 {name=l98 lab=vss}
C {capa.sym} 2560 160 0 0 {name=Cw_out_s0 value=\{cwire\} m=1}
C {lab_pin.sym} 2560 130 0 0 {name=l99 lab=out_s0}
C {lab_pin.sym} 2560 190 0 0 {name=l100 lab=vss}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=in}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=code[4:0]}
C {opin.sym} -380 -420 0 0 {name=p3 lab=out}
C {iopin.sym} -380 -390 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -360 0 0 {name=p5 lab=vss}
