v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} 30 -50 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=code[5:0] dir=in}
L 4 -100 -10 -80 -10 {}
T {code[5:0]} -76 -16 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vref dir=out}
L 4 100 -10 80 -10 {}
T {vref} 76 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vcal dir=out}
L 4 100 10 80 10 {}
T {vcal} 76 4 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vddq dir=inout}
L 4 -20 -50 -20 -30 {}
T {vddq} -17 -26 0 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=vss dir=inout}
L 4 -20 50 -20 30 {}
T {vss} -17 16 0 0 0.15 0.15 {}
