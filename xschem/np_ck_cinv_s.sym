v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 180 360 {}
L 4 -50 -20 -30 -20 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=a dir=in}
L 4 -50 0 -30 0 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=pc dir=in}
L 4 -50 20 -30 20 {}
B 5 -52.5 17.5 -47.5 22.5 {name=nc dir=in}
L 4 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -6 32 0 1 0.2 0.2 {}
T {@name} -6 -46 0 1 0.2 0.2 {}
T {a} -46 -32 0 0 0.15 0.15 {}
T {pc} -46 -12 0 0 0.15 0.15 {}
T {nc} -46 8 0 0 0.15 0.15 {}
T {y} 52 -12 0 0 0.15 0.15 {}
T {vdd} 4 -46 0 0 0.15 0.15 {}
T {vss} 4 34 0 0 0.15 0.15 {}
