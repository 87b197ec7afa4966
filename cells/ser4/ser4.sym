v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d0 dir=in}
L 4 -80 -70 -60 -70 {}
T {d0} -55 -75 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d1 dir=in}
L 4 -80 -50 -60 -50 {}
T {d1} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d2 dir=in}
L 4 -80 -30 -60 -30 {}
T {d2} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d3 dir=in}
L 4 -80 -10 -60 -10 {}
T {d3} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ck0 dir=in}
L 4 -80 10 -60 10 {}
T {ck0} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ck90 dir=in}
L 4 -80 30 -60 30 {}
T {ck90} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ck180 dir=in}
L 4 -80 50 -60 50 {}
T {ck180} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ck270 dir=in}
L 4 -80 70 -60 70 {}
T {ck270} -55 65 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=dout dir=out}
L 4 60 -70 80 -70 {}
T {dout} 55 -75 0 1 0.15 0.15 {}
B 5 -22.5 -112.5 -17.5 -107.5 {name=vdd dir=inout}
L 4 -20 -90 -20 -110 {}
B 5 -22.5 107.5 -17.5 112.5 {name=vss dir=inout}
L 4 -20 90 -20 110 {}
