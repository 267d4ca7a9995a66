v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch} 240 -230 0 0 0.3 0.3 {}
T {read switch} 240 -10 0 0 0.3 0.3 {}
N 220 -200 220 -180 {lab=com}
N 140 -150 180 -150 {lab=ph}
N 220 -150 260 -150 {lab=vss}
N 220 -120 220 -40 {lab=cap}
N 220 -40 220 40 {lab=cap}
N 140 70 180 70 {lab=ph}
N 220 70 260 70 {lab=vss}
N 220 100 220 120 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=Mser
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 70 0 0 {name=Mrd
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -100 -180 0 0 {name=p1 lab=com}
C {iopin.sym} -100 -150 0 0 {name=p2 lab=cap}
C {opin.sym} -100 -120 0 0 {name=p3 lab=out}
C {ipin.sym} -100 -90 0 0 {name=p4 lab=ph}
C {iopin.sym} -100 -60 0 0 {name=p5 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=p6 sig_type=std_logic lab=com}
C {lab_pin.sym} 140 -150 0 0 {name=p7 sig_type=std_logic lab=ph}
C {lab_pin.sym} 260 -150 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -40 0 1 {name=p9 sig_type=std_logic lab=cap}
C {lab_pin.sym} 140 70 0 0 {name=p10 sig_type=std_logic lab=ph}
C {lab_pin.sym} 260 70 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=p12 sig_type=std_logic lab=out}
