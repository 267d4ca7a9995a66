v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -100 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -100 -240 0 0 {name=p3 lab=c}
C {opin.sym} -100 -210 0 0 {name=p4 lab=y}
C {iopin.sym} -100 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mpa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -100 160 -100 {lab=a}
C {lab_pin.sym} 160 -100 0 0 {name=l1 sig_type=std_logic lab=a}
N 220 -100 310 -100 {lab=vdd}
C {lab_pin.sym} 310 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 220 -130 220 -160 {lab=vdd}
N 220 -70 220 -50 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=Mpb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -100 400 -100 {lab=b}
C {lab_pin.sym} 400 -100 0 0 {name=l3 sig_type=std_logic lab=b}
N 460 -100 550 -100 {lab=vdd}
C {lab_pin.sym} 550 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 460 -130 460 -160 {lab=vdd}
N 460 -70 460 -50 {lab=y}
N 220 -160 460 -160 {lab=vdd}
N 220 -50 460 -50 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -100 0 0 {name=Mpc
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 -100 640 -100 {lab=c}
C {lab_pin.sym} 640 -100 0 0 {name=l5 sig_type=std_logic lab=c}
N 700 -100 790 -100 {lab=vdd}
C {lab_pin.sym} 790 -100 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 700 -130 700 -160 {lab=vdd}
N 700 -70 700 -50 {lab=y}
N 460 -160 700 -160 {lab=vdd}
N 460 -50 700 -50 {lab=y}
C {lab_pin.sym} 220 -160 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 700 -50 840 -50 {lab=y}
C {lab_pin.sym} 840 -50 0 1 {name=l8 sig_type=std_logic lab=y}
N 220 -50 220 -30 {lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mna
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 0 160 0 {lab=a}
C {lab_pin.sym} 160 0 0 0 {name=l9 sig_type=std_logic lab=a}
N 220 0 310 0 {lab=vss}
C {lab_pin.sym} 310 0 0 1 {name=l10 sig_type=std_logic lab=vss}
N 220 30 220 70 {lab=m1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mnb
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 100 160 100 {lab=b}
C {lab_pin.sym} 160 100 0 0 {name=l11 sig_type=std_logic lab=b}
N 220 100 310 100 {lab=vss}
C {lab_pin.sym} 310 100 0 1 {name=l12 sig_type=std_logic lab=vss}
N 220 130 220 170 {lab=m2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mnc
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 200 160 200 {lab=c}
C {lab_pin.sym} 160 200 0 0 {name=l13 sig_type=std_logic lab=c}
N 220 200 310 200 {lab=vss}
C {lab_pin.sym} 310 200 0 1 {name=l14 sig_type=std_logic lab=vss}
N 220 230 220 250 {lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l15 sig_type=std_logic lab=vss}
