v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 0 -40 {}
L 4 -40 40 0 40 {}
A 4 0 0 40 270 180 {}
A 4 45 0 5 180 360 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=a dir=in}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=b dir=in}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=pc dir=in}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=nc dir=in}
L 4 70 0 50 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -6 42 0 1 0.2 0.2 {}
T {@name} -6 -56 0 1 0.2 0.2 {}
T {a} -56 -42 0 0 0.15 0.15 {}
T {b} -56 -22 0 0 0.15 0.15 {}
T {pc} -56 -2 0 0 0.15 0.15 {}
T {nc} -56 18 0 0 0.15 0.15 {}
T {y} 62 -12 0 0 0.15 0.15 {}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
