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
T {master, open while ck is low} 0 -380 0 0 0.4 0.4 {}
C {np_ck_cnand.sym} 250 -250 0 0 {name=xm}
N 190 -280 170 -280 {lab=d}
C {lab_pin.sym} 170 -280 0 0 {name=l1 sig_type=std_logic lab=d}
N 190 -260 170 -260 {lab=e}
C {lab_pin.sym} 170 -260 0 0 {name=l2 sig_type=std_logic lab=e}
N 190 -240 170 -240 {lab=ck}
C {lab_pin.sym} 170 -240 0 0 {name=l3 sig_type=std_logic lab=ck}
N 190 -220 170 -220 {lab=cb}
C {lab_pin.sym} 170 -220 0 0 {name=l4 sig_type=std_logic lab=cb}
N 320 -250 340 -250 {lab=m}
C {lab_pin.sym} 340 -250 0 1 {name=l5 sig_type=std_logic lab=m}
N 250 -310 250 -330 {lab=vdd}
C {lab_pin.sym} 250 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 250 -190 250 -170 {lab=vss}
C {lab_pin.sym} 250 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {np_ck_cnand.sym} 250 250 0 0 {name=xmb}
N 190 220 170 220 {lab=d}
C {lab_pin.sym} 170 220 0 0 {name=l8 sig_type=std_logic lab=d}
N 190 240 170 240 {lab=e}
C {lab_pin.sym} 170 240 0 0 {name=l9 sig_type=std_logic lab=e}
N 190 260 170 260 {lab=ck}
C {lab_pin.sym} 170 260 0 0 {name=l10 sig_type=std_logic lab=ck}
N 190 280 170 280 {lab=cb}
C {lab_pin.sym} 170 280 0 0 {name=l11 sig_type=std_logic lab=cb}
N 320 250 340 250 {lab=m}
C {lab_pin.sym} 340 250 0 1 {name=l12 sig_type=std_logic lab=m}
N 250 190 250 170 {lab=vdd}
C {lab_pin.sym} 250 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 250 310 250 330 {lab=vss}
C {lab_pin.sym} 250 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 0 -250 0 0 {name=xc}
N -40 -250 -60 -250 {lab=ck}
C {lab_pin.sym} -60 -250 0 0 {name=l15 sig_type=std_logic lab=ck}
N 40 -250 60 -250 {lab=cb}
C {lab_pin.sym} 60 -250 0 1 {name=l16 sig_type=std_logic lab=cb}
N 0 -290 0 -310 {lab=vdd}
C {lab_pin.sym} 0 -310 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 0 -210 0 -190 {lab=vss}
C {lab_pin.sym} 0 -190 0 1 {name=l18 sig_type=std_logic lab=vss}
C {np_ck_cinv_k.sym} 250 0 0 0 {name=xk}
N 200 -20 180 -20 {lab=mb}
C {lab_pin.sym} 180 -20 0 0 {name=l19 sig_type=std_logic lab=mb}
N 200 0 180 0 {lab=cb}
C {lab_pin.sym} 180 0 0 0 {name=l20 sig_type=std_logic lab=cb}
N 200 20 180 20 {lab=ck}
C {lab_pin.sym} 180 20 0 0 {name=l21 sig_type=std_logic lab=ck}
N 310 0 330 0 {lab=m}
C {lab_pin.sym} 330 0 0 1 {name=l22 sig_type=std_logic lab=m}
N 250 -50 250 -70 {lab=vdd}
C {lab_pin.sym} 250 -70 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 250 50 250 70 {lab=vss}
C {lab_pin.sym} 250 70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {np_ck_inv_m.sym} 500 -250 0 0 {name=xi}
N 460 -250 440 -250 {lab=m}
C {lab_pin.sym} 440 -250 0 0 {name=l25 sig_type=std_logic lab=m}
N 540 -250 560 -250 {lab=mb}
C {lab_pin.sym} 560 -250 0 1 {name=l26 sig_type=std_logic lab=mb}
N 500 -290 500 -310 {lab=vdd}
C {lab_pin.sym} 500 -310 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 500 -210 500 -190 {lab=vss}
C {lab_pin.sym} 500 -190 0 1 {name=l28 sig_type=std_logic lab=vss}
T {slaves, open while ck is high} 700 -380 0 0 0.4 0.4 {}
C {np_ck_cinv_s.sym} 750 -250 0 0 {name=xs}
N 700 -270 680 -270 {lab=m}
C {lab_pin.sym} 680 -270 0 0 {name=l29 sig_type=std_logic lab=m}
N 700 -250 680 -250 {lab=cb}
C {lab_pin.sym} 680 -250 0 0 {name=l30 sig_type=std_logic lab=cb}
N 700 -230 680 -230 {lab=ck}
C {lab_pin.sym} 680 -230 0 0 {name=l31 sig_type=std_logic lab=ck}
N 810 -250 830 -250 {lab=s}
C {lab_pin.sym} 830 -250 0 1 {name=l32 sig_type=std_logic lab=s}
N 750 -300 750 -320 {lab=vdd}
C {lab_pin.sym} 750 -320 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 750 -200 750 -180 {lab=vss}
C {lab_pin.sym} 750 -180 0 1 {name=l34 sig_type=std_logic lab=vss}
C {np_ck_cinv_k.sym} 750 0 0 0 {name=xl}
N 700 -20 680 -20 {lab=qb}
C {lab_pin.sym} 680 -20 0 0 {name=l35 sig_type=std_logic lab=qb}
N 700 0 680 0 {lab=ck}
C {lab_pin.sym} 680 0 0 0 {name=l36 sig_type=std_logic lab=ck}
N 700 20 680 20 {lab=cb}
C {lab_pin.sym} 680 20 0 0 {name=l37 sig_type=std_logic lab=cb}
N 810 0 830 0 {lab=s}
C {lab_pin.sym} 830 0 0 1 {name=l38 sig_type=std_logic lab=s}
N 750 -50 750 -70 {lab=vdd}
C {lab_pin.sym} 750 -70 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 750 50 750 70 {lab=vss}
C {lab_pin.sym} 750 70 0 1 {name=l40 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 1000 -250 0 0 {name=xr}
N 960 -250 940 -250 {lab=s}
C {lab_pin.sym} 940 -250 0 0 {name=l41 sig_type=std_logic lab=s}
N 1040 -250 1060 -250 {lab=qb}
C {lab_pin.sym} 1060 -250 0 1 {name=l42 sig_type=std_logic lab=qb}
N 1000 -290 1000 -310 {lab=vdd}
C {lab_pin.sym} 1000 -310 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1000 -210 1000 -190 {lab=vss}
C {lab_pin.sym} 1000 -190 0 1 {name=l44 sig_type=std_logic lab=vss}
C {np_ck_cinv_s.sym} 750 250 0 0 {name=xn}
N 700 230 680 230 {lab=mb}
C {lab_pin.sym} 680 230 0 0 {name=l45 sig_type=std_logic lab=mb}
N 700 250 680 250 {lab=cb}
C {lab_pin.sym} 680 250 0 0 {name=l46 sig_type=std_logic lab=cb}
N 700 270 680 270 {lab=ck}
C {lab_pin.sym} 680 270 0 0 {name=l47 sig_type=std_logic lab=ck}
N 810 250 830 250 {lab=sn}
C {lab_pin.sym} 830 250 0 1 {name=l48 sig_type=std_logic lab=sn}
N 750 200 750 180 {lab=vdd}
C {lab_pin.sym} 750 180 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 750 300 750 320 {lab=vss}
C {lab_pin.sym} 750 320 0 1 {name=l50 sig_type=std_logic lab=vss}
C {np_ck_cinv_k.sym} 750 500 0 0 {name=xo}
N 700 480 680 480 {lab=q}
C {lab_pin.sym} 680 480 0 0 {name=l51 sig_type=std_logic lab=q}
N 700 500 680 500 {lab=ck}
C {lab_pin.sym} 680 500 0 0 {name=l52 sig_type=std_logic lab=ck}
N 700 520 680 520 {lab=cb}
C {lab_pin.sym} 680 520 0 0 {name=l53 sig_type=std_logic lab=cb}
N 810 500 830 500 {lab=sn}
C {lab_pin.sym} 830 500 0 1 {name=l54 sig_type=std_logic lab=sn}
N 750 450 750 430 {lab=vdd}
C {lab_pin.sym} 750 430 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 750 550 750 570 {lab=vss}
C {lab_pin.sym} 750 570 0 1 {name=l56 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 1000 250 0 0 {name=xq}
N 960 250 940 250 {lab=sn}
C {lab_pin.sym} 940 250 0 0 {name=l57 sig_type=std_logic lab=sn}
N 1040 250 1060 250 {lab=q}
C {lab_pin.sym} 1060 250 0 1 {name=l58 sig_type=std_logic lab=q}
N 1000 210 1000 190 {lab=vdd}
C {lab_pin.sym} 1000 190 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1000 290 1000 310 {lab=vss}
C {lab_pin.sym} 1000 310 0 1 {name=l60 sig_type=std_logic lab=vss}
T {generated by scripts/clkgen_schematic.py from the tables of doc/clkgen.md} -700 -760 0 0 0.4 0.4 {}
