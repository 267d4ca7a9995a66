v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -100 200 -70 {lab=top}
N 200 -10 200 20 {lab=bot}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {iopin.sym} -100 -100 0 0 {name=p1 lab=top}
C {iopin.sym} -100 -70 0 0 {name=p2 lab=bot}
C {lab_pin.sym} 200 -100 0 0 {name=p3 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 20 0 0 {name=p4 sig_type=std_logic lab=bot}
