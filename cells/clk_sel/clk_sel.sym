v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -60 70 -60 70 60 -70 60 -70 -60 {}
T {@symname} -65 -80 0 0 0.25 0.25 {}
T {@name} -65 65 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=in dir=in}
L 4 -90 -40 -70 -40 {}
T {in} -65 -46 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inb dir=in}
L 4 -90 -20 -70 -20 {}
T {inb} -65 -26 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ck_cal dir=in}
L 4 -90 0 -70 0 {}
T {ck_cal} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=cal dir=in}
L 4 -90 20 -70 20 {}
T {cal} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=inv dir=in}
L 4 -90 40 -70 40 {}
T {inv} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=gate dir=in}
L 4 -90 50 -70 50 {}
T {gate} -65 44 0 0 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=out dir=out}
L 4 70 -40 90 -40 {}
T {out} 65 -46 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=outb dir=out}
L 4 70 -20 90 -20 {}
T {outb} 65 -26 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 60 0 0 0.15 0.15 {}
