v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vss reaches the body through the body attribute} 240 -10 0 0 0.25 0.25 {}
N 200 -100 200 -70 {lab=a}
N 200 -10 200 20 {lab=b}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=R1
w=2u
l=7.47u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {iopin.sym} -100 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -100 -70 0 0 {name=p2 lab=b}
C {iopin.sym} -100 -40 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 200 -100 0 0 {name=p4 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 20 0 0 {name=p5 sig_type=std_logic lab=b}
