v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=e}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=ck}
C {opin.sym} -300 -210 0 0 {name=p4 lab=q}
C {opin.sym} -300 -180 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
T {edge-triggered core} 0 -380 0 0 0.4 0.4 {}
C {np_ck_nand2_ff.sym} 100 -250 0 0 {name=x1}
N 60 -260 40 -260 {lab=n4}
C {lab_pin.sym} 40 -260 0 0 {name=l1 sig_type=std_logic lab=n4}
N 60 -240 40 -240 {lab=n2}
C {lab_pin.sym} 40 -240 0 0 {name=l2 sig_type=std_logic lab=n2}
N 150 -250 170 -250 {lab=n1}
C {lab_pin.sym} 170 -250 0 1 {name=l3 sig_type=std_logic lab=n1}
N 100 -290 100 -310 {lab=vdd}
C {lab_pin.sym} 100 -310 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 100 -210 100 -190 {lab=vss}
C {lab_pin.sym} 100 -190 0 1 {name=l5 sig_type=std_logic lab=vss}
C {np_ck_nand2_ff.sym} 350 -250 0 0 {name=x2}
N 310 -260 290 -260 {lab=n1}
C {lab_pin.sym} 290 -260 0 0 {name=l6 sig_type=std_logic lab=n1}
N 310 -240 290 -240 {lab=ck}
C {lab_pin.sym} 290 -240 0 0 {name=l7 sig_type=std_logic lab=ck}
N 400 -250 420 -250 {lab=n2}
C {lab_pin.sym} 420 -250 0 1 {name=l8 sig_type=std_logic lab=n2}
N 350 -290 350 -310 {lab=vdd}
C {lab_pin.sym} 350 -310 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 350 -210 350 -190 {lab=vss}
C {lab_pin.sym} 350 -190 0 1 {name=l10 sig_type=std_logic lab=vss}
C {np_ck_nand3.sym} 100 0 0 0 {name=x3}
N 50 -20 30 -20 {lab=n2}
C {lab_pin.sym} 30 -20 0 0 {name=l11 sig_type=std_logic lab=n2}
N 50 0 30 0 {lab=ck}
C {lab_pin.sym} 30 0 0 0 {name=l12 sig_type=std_logic lab=ck}
N 50 20 30 20 {lab=n4}
C {lab_pin.sym} 30 20 0 0 {name=l13 sig_type=std_logic lab=n4}
N 160 0 180 0 {lab=n3}
C {lab_pin.sym} 180 0 0 1 {name=l14 sig_type=std_logic lab=n3}
N 100 -50 100 -70 {lab=vdd}
C {lab_pin.sym} 100 -70 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 100 50 100 70 {lab=vss}
C {lab_pin.sym} 100 70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {np_ck_nand3.sym} 350 0 0 0 {name=x4}
N 300 -20 280 -20 {lab=n3}
C {lab_pin.sym} 280 -20 0 0 {name=l17 sig_type=std_logic lab=n3}
N 300 0 280 0 {lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=d}
N 300 20 280 20 {lab=e}
C {lab_pin.sym} 280 20 0 0 {name=l19 sig_type=std_logic lab=e}
N 410 0 430 0 {lab=n4}
C {lab_pin.sym} 430 0 0 1 {name=l20 sig_type=std_logic lab=n4}
N 350 -50 350 -70 {lab=vdd}
C {lab_pin.sym} 350 -70 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 350 50 350 70 {lab=vss}
C {lab_pin.sym} 350 70 0 1 {name=l22 sig_type=std_logic lab=vss}
T {output latch} 600 -380 0 0 0.4 0.4 {}
C {np_ck_nand2_ff.sym} 700 -250 0 0 {name=x5}
N 660 -260 640 -260 {lab=n2}
C {lab_pin.sym} 640 -260 0 0 {name=l23 sig_type=std_logic lab=n2}
N 660 -240 640 -240 {lab=lb}
C {lab_pin.sym} 640 -240 0 0 {name=l24 sig_type=std_logic lab=lb}
N 750 -250 770 -250 {lab=lq}
C {lab_pin.sym} 770 -250 0 1 {name=l25 sig_type=std_logic lab=lq}
N 700 -290 700 -310 {lab=vdd}
C {lab_pin.sym} 700 -310 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 700 -210 700 -190 {lab=vss}
C {lab_pin.sym} 700 -190 0 1 {name=l27 sig_type=std_logic lab=vss}
C {np_ck_nand2_ff.sym} 700 0 0 0 {name=x6}
N 660 -10 640 -10 {lab=lq}
C {lab_pin.sym} 640 -10 0 0 {name=l28 sig_type=std_logic lab=lq}
N 660 10 640 10 {lab=n3}
C {lab_pin.sym} 640 10 0 0 {name=l29 sig_type=std_logic lab=n3}
N 750 0 770 0 {lab=lb}
C {lab_pin.sym} 770 0 0 1 {name=l30 sig_type=std_logic lab=lb}
N 700 -40 700 -60 {lab=vdd}
C {lab_pin.sym} 700 -60 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 700 40 700 60 {lab=vss}
C {lab_pin.sym} 700 60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {np_ck_inv_ff.sym} 950 -250 0 0 {name=x7}
N 910 -250 890 -250 {lab=lb}
C {lab_pin.sym} 890 -250 0 0 {name=l33 sig_type=std_logic lab=lb}
N 990 -250 1010 -250 {lab=q}
C {lab_pin.sym} 1010 -250 0 1 {name=l34 sig_type=std_logic lab=q}
N 950 -290 950 -310 {lab=vdd}
C {lab_pin.sym} 950 -310 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 950 -210 950 -190 {lab=vss}
C {lab_pin.sym} 950 -190 0 1 {name=l36 sig_type=std_logic lab=vss}
C {np_ck_inv_ff.sym} 950 0 0 0 {name=x8}
N 910 0 890 0 {lab=lq}
C {lab_pin.sym} 890 0 0 0 {name=l37 sig_type=std_logic lab=lq}
N 990 0 1010 0 {lab=qb}
C {lab_pin.sym} 1010 0 0 1 {name=l38 sig_type=std_logic lab=qb}
N 950 -40 950 -60 {lab=vdd}
C {lab_pin.sym} 950 -60 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 950 40 950 60 {lab=vss}
C {lab_pin.sym} 950 60 0 1 {name=l40 sig_type=std_logic lab=vss}
