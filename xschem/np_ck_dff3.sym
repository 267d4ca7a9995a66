v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -40 24 -32 30 {}
L 4 -40 36 -32 30 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=d dir=in}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=e dir=in}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=f dir=in}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=ck dir=in}
L 4 60 -20 40 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
L 4 60 20 40 20 {}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=out}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -6 42 0 1 0.2 0.2 {}
T {@name} -6 -56 0 1 0.2 0.2 {}
T {ck} -28 24 0 0 0.2 0.2 {}
T {q} 36 -26 0 1 0.2 0.2 {}
T {qb} 36 14 0 1 0.2 0.2 {}
T {d} -36 -36 0 0 0.2 0.2 {}
T {e} -36 -16 0 0 0.2 0.2 {}
T {f} -36 4 0 0 0.2 0.2 {}
T {vdd} 4 -36 0 0 0.15 0.15 {}
T {vss} 4 24 0 0 0.15 0.15 {}
