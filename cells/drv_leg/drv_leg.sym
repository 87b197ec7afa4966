v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pug[7:0] dir=in}
L 4 -80 -10 -60 -10 {}
T {pug[7:0]} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pdg[6:0] dir=in}
L 4 -80 10 -60 10 {}
T {pdg[6:0]} -55 5 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=pad dir=inout}
L 4 60 -10 80 -10 {}
T {pad} 55 -15 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vddq dir=inout}
L 4 -20 -30 -20 -50 {}
B 5 -22.5 47.5 -17.5 52.5 {name=vss dir=inout}
L 4 -20 30 -20 50 {}
