v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -300 0 0 {name=p1 lab=a}
C {opin.sym} -100 -270 0 0 {name=p2 lab=y}
C {iopin.sym} -100 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -130 220 -150 {lab=vdd}
C {lab_pin.sym} 220 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 220 -100 310 -100 {lab=vdd}
C {lab_pin.sym} 310 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 220 30 220 50 {lab=vss}
C {lab_pin.sym} 220 50 0 1 {name=l3 sig_type=std_logic lab=vss}
N 220 0 310 0 {lab=vss}
C {lab_pin.sym} 310 0 0 1 {name=l4 sig_type=std_logic lab=vss}
N 220 -70 220 -50 {lab=y}
N 220 -50 220 -30 {lab=y}
N 220 -50 360 -50 {lab=y}
C {lab_pin.sym} 360 -50 0 1 {name=l5 sig_type=std_logic lab=y}
N 180 -100 140 -100 {lab=a}
N 140 -100 140 -50 {lab=a}
N 140 -50 140 0 {lab=a}
N 140 0 180 0 {lab=a}
N 100 -50 140 -50 {lab=a}
C {lab_pin.sym} 100 -50 0 0 {name=l6 sig_type=std_logic lab=a}
