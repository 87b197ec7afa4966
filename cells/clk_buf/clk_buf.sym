v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -30 70 -30 70 50 -70 50 -70 -30 {}
T {@symname} -65 -50 0 0 0.25 0.25 {}
T {@name} -65 55 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=in dir=in}
L 4 -90 -10 -70 -10 {}
T {in} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=inb dir=in}
L 4 -90 10 -70 10 {}
T {inb} -65 4 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=duty[6:0] dir=in}
L 4 -90 30 -70 30 {}
T {duty[6:0]} -65 24 0 0 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=clk dir=out}
L 4 70 -10 90 -10 {}
T {clk} 65 -16 0 1 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=clkb dir=out}
L 4 70 10 90 10 {}
T {clkb} 65 4 0 1 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -30 {}
T {vdd} 5 -45 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 5 50 0 0 0.15 0.15 {}
