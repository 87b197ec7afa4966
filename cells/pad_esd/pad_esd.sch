v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad_esd.sch : DQ pad with ESD, lumped} -200 -200 0 0 0.3 0.3 {}
T {pad, bump and ESD diodes as one 200 fF load} 40 -40 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=C_pad value=\{200e-15*cscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=vss}
