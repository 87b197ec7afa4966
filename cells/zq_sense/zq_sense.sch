v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_sense.sch : ZQ node halving and vddq/4 reference} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p_zq lab=zq}
C {opin.sym} -400 -270 0 0 {name=p_zq_half lab=zq_half}
C {opin.sym} -400 -240 0 0 {name=p_ref_quarter lab=ref_quarter}
C {iopin.sym} -400 -210 0 0 {name=p_vddq lab=vddq}
C {iopin.sym} -400 -180 0 0 {name=p_vss lab=vss}
T {zq halving divider} -40 -60 0 0 0.25 0.25 {}
C {res.sym} 0 0 0 0 {name=R_half_top value=\{200000*rscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=zq}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=zq_half}
T {400 kohm total, loads RZQ by 0.06 %} 30 -10 0 0 0.2 0.2 {}
C {res.sym} 0 120 0 0 {name=R_half_bottom value=\{200000*rscale\} m=1}
C {lab_pin.sym} 0 90 0 0 {name=l3 lab=zq_half}
C {lab_pin.sym} 0 150 0 0 {name=l4 lab=vss}
T {matches R_half_top, ratio 1/2} 30 110 0 0 0.2 0.2 {}
C {capa.sym} 0 240 0 0 {name=C_half value=\{1e-13*cscale\} m=1}
C {lab_pin.sym} 0 210 0 0 {name=l5 lab=zq_half}
C {lab_pin.sym} 0 270 0 0 {name=l6 lab=vss}
T {filter, 10 ns with 100 kohm} 30 230 0 0 0.2 0.2 {}
T {vddq/4 reference} 560 -60 0 0 0.25 0.25 {}
C {res.sym} 600 0 0 0 {name=R_quarter_top value=\{300000*rscale\} m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vddq}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=ref_quarter}
T {3 parts of 4, 1.75 uA at tt} 630 -10 0 0 0.2 0.2 {}
C {res.sym} 600 120 0 0 {name=R_quarter_bottom value=\{100000*rscale\} m=1}
C {lab_pin.sym} 600 90 0 0 {name=l9 lab=ref_quarter}
C {lab_pin.sym} 600 150 0 0 {name=l10 lab=vss}
T {1 part of 4} 630 110 0 0 0.2 0.2 {}
C {capa.sym} 600 240 0 0 {name=C_quarter value=\{1e-13*cscale\} m=1}
C {lab_pin.sym} 600 210 0 0 {name=l11 lab=ref_quarter}
C {lab_pin.sym} 600 270 0 0 {name=l12 lab=vss}
T {filter, 7.5 ns with 75 kohm} 630 230 0 0 0.2 0.2 {}
T {wire loads} -40 420 0 0 0.25 0.25 {}
C {capa.sym} 0 500 0 0 {name=Cw_zq_half value=\{cwire\} m=1}
C {lab_pin.sym} 0 470 0 0 {name=l13 lab=zq_half}
C {lab_pin.sym} 0 530 0 0 {name=l14 lab=vss}
C {capa.sym} 120 500 0 0 {name=Cw_ref_quarter value=\{cwire\} m=1}
C {lab_pin.sym} 120 470 0 0 {name=l15 lab=ref_quarter}
C {lab_pin.sym} 120 530 0 0 {name=l16 lab=vss}
