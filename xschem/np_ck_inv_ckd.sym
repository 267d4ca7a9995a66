v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 180 360 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
L 4 40 0 30 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
L 4 0 -40 0 -10 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 40 0 10 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -6 22 0 1 0.2 0.2 {}
T {@name} -6 -36 0 1 0.2 0.2 {}
T {a} -36 -12 0 0 0.15 0.15 {}
T {y} 32 -12 0 0 0.15 0.15 {}
T {vdd} 4 -36 0 0 0.15 0.15 {}
T {vss} 4 24 0 0 0.15 0.15 {}
