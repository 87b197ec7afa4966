v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 60 80 60 {}
L 4 -80 -40 -80 60 {}
L 4 80 -40 80 60 {}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inp} -76 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {inn} -76 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
L 4 -100 20 -80 20 {}
T {clk} -76 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim[4:0] dir=in}
L 4 -100 40 -80 40 {}
T {trim[4:0]} -76 34 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 -20 100 -20 {}
T {q} 76 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 4 80 0 100 0 {}
T {qb} 76 -6 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdd} -17 -56 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
L 4 20 80 20 60 {}
T {vss} 23 66 0 0 0.15 0.15 {}
