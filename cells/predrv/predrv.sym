v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=din dir=in}
L 4 -80 -40 -60 -40 {}
T {din} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=oe dir=in}
L 4 -80 -20 -60 -20 {}
T {oe} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=odt dir=in}
L 4 -80 0 -60 0 {}
T {odt} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pu[6:0] dir=in}
L 4 -80 20 -60 20 {}
T {pu[6:0]} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd[5:0] dir=in}
L 4 -80 40 -60 40 {}
T {pd[5:0]} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=pug[7:0] dir=out}
L 4 60 -40 80 -40 {}
T {pug[7:0]} 55 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pdg[6:0] dir=out}
L 4 60 -20 80 -20 {}
T {pdg[6:0]} 55 -25 0 1 0.15 0.15 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 4 -20 -60 -20 -80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
L 4 -20 60 -20 80 {}
