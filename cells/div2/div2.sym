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
T {@name} -80 -50 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clk dir=in}
L 4 -100 -10 -80 -10 {}
T {clk} -76 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rst dir=in}
L 4 -100 10 -80 10 {}
T {rst} -76 4 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=clk2 dir=out}
L 4 80 -10 100 -10 {}
T {clk2} 76 -16 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
L 4 -20 -50 -20 -30 {}
T {vdd} -17 -46 0 0 0.15 0.15 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
L 4 20 50 20 30 {}
T {vss} 23 36 0 0 0.15 0.15 {}
