v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 -50 50 {}
L 4 -50 -50 0 -50 {}
L 4 -50 50 0 50 {}
A 4 0 0 50 270 180 {}
A 4 55 0 5 180 360 {}
L 4 -70 -40 -50 -40 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=a dir=in}
L 4 -70 -20 -50 -20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=b dir=in}
L 4 -70 0 -50 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=c dir=in}
L 4 -70 20 -50 20 {}
B 5 -72.5 17.5 -67.5 22.5 {name=pc dir=in}
L 4 -70 40 -50 40 {}
B 5 -72.5 37.5 -67.5 42.5 {name=nc dir=in}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -6 52 0 1 0.2 0.2 {}
T {@name} -6 -66 0 1 0.2 0.2 {}
T {a} -66 -52 0 0 0.15 0.15 {}
T {b} -66 -32 0 0 0.15 0.15 {}
T {c} -66 -12 0 0 0.15 0.15 {}
T {pc} -66 8 0 0 0.15 0.15 {}
T {nc} -66 28 0 0 0.15 0.15 {}
T {y} 72 -12 0 0 0.15 0.15 {}
T {vdd} 4 -66 0 0 0.15 0.15 {}
T {vss} 4 54 0 0 0.15 0.15 {}
