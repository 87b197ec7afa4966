v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
T {@symname} -18 -5 0 0 0.2 0.2 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=pad dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
