v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -470 0 0 {name=p2 lab=rst_n}
C {opin.sym} -700 -440 0 0 {name=p3 lab=ph0}
C {opin.sym} -700 -410 0 0 {name=p4 lab=ph1}
C {opin.sym} -700 -380 0 0 {name=p5 lab=ph2}
C {opin.sym} -700 -350 0 0 {name=p6 lab=ph3}
C {iopin.sym} -700 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -700 -290 0 0 {name=p8 lab=vss}
T {clock buffers} -400 -620 0 0 0.4 0.4 {}
C {np_ck_inv_ckp.sym} -400 -500 0 0 {name=xb1}
N -440 -500 -460 -500 {lab=clk}
C {lab_pin.sym} -460 -500 0 0 {name=l1 sig_type=std_logic lab=clk}
N -360 -500 -340 -500 {lab=ckb}
C {lab_pin.sym} -340 -500 0 1 {name=l2 sig_type=std_logic lab=ckb}
N -400 -540 -400 -560 {lab=vdd}
C {lab_pin.sym} -400 -560 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -400 -460 -400 -440 {lab=vss}
C {lab_pin.sym} -400 -440 0 1 {name=l4 sig_type=std_logic lab=vss}
C {np_ck_inv_ckd.sym} -150 -500 0 0 {name=xb1b}
N -190 -500 -210 -500 {lab=ckb}
C {lab_pin.sym} -210 -500 0 0 {name=l5 sig_type=std_logic lab=ckb}
N -110 -500 -90 -500 {lab=ck}
C {lab_pin.sym} -90 -500 0 1 {name=l6 sig_type=std_logic lab=ck}
N -150 -540 -150 -560 {lab=vdd}
C {lab_pin.sym} -150 -560 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -150 -460 -150 -440 {lab=vss}
C {lab_pin.sym} -150 -440 0 1 {name=l8 sig_type=std_logic lab=vss}
C {np_ck_inv_ckb.sym} 300 -500 0 0 {name=xb3}
N 260 -500 240 -500 {lab=clk}
C {lab_pin.sym} 240 -500 0 0 {name=l9 sig_type=std_logic lab=clk}
N 340 -500 360 -500 {lab=ckc}
C {lab_pin.sym} 360 -500 0 1 {name=l10 sig_type=std_logic lab=ckc}
N 300 -540 300 -560 {lab=vdd}
C {lab_pin.sym} 300 -560 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 300 -460 300 -440 {lab=vss}
C {lab_pin.sym} 300 -440 0 1 {name=l12 sig_type=std_logic lab=vss}
C {np_ck_inv_ck.sym} 550 -500 0 0 {name=xb3b}
N 510 -500 490 -500 {lab=ckc}
C {lab_pin.sym} 490 -500 0 0 {name=l13 sig_type=std_logic lab=ckc}
N 590 -500 610 -500 {lab=ckd}
C {lab_pin.sym} 610 -500 0 1 {name=l14 sig_type=std_logic lab=ckd}
N 550 -540 550 -560 {lab=vdd}
C {lab_pin.sym} 550 -560 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 550 -460 550 -440 {lab=vss}
C {lab_pin.sym} 550 -440 0 1 {name=l16 sig_type=std_logic lab=vss}
C {np_ck_inv_ckp.sym} 800 -500 0 0 {name=xb5}
N 760 -500 740 -500 {lab=ckd}
C {lab_pin.sym} 740 -500 0 0 {name=l17 sig_type=std_logic lab=ckd}
N 840 -500 860 -500 {lab=cke}
C {lab_pin.sym} 860 -500 0 1 {name=l18 sig_type=std_logic lab=cke}
N 800 -540 800 -560 {lab=vdd}
C {lab_pin.sym} 800 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 800 -460 800 -440 {lab=vss}
C {lab_pin.sym} 800 -440 0 1 {name=l20 sig_type=std_logic lab=vss}
C {np_ck_inv_ckd.sym} 1050 -500 0 0 {name=xb5b}
N 1010 -500 990 -500 {lab=cke}
C {lab_pin.sym} 990 -500 0 0 {name=l21 sig_type=std_logic lab=cke}
N 1090 -500 1110 -500 {lab=ckt}
C {lab_pin.sym} 1110 -500 0 1 {name=l22 sig_type=std_logic lab=ckt}
N 1050 -540 1050 -560 {lab=vdd}
C {lab_pin.sym} 1050 -560 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1050 -460 1050 -440 {lab=vss}
C {lab_pin.sym} 1050 -440 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ring and start-up register} -400 -340 0 0 0.4 0.4 {}
C {np_ck_dff3.sym} -300 -200 0 0 {name=xp}
N -360 -230 -380 -230 {lab=qb1}
C {lab_pin.sym} -380 -230 0 0 {name=l25 sig_type=std_logic lab=qb1}
N -360 -210 -380 -210 {lab=qb0}
C {lab_pin.sym} -380 -210 0 0 {name=l26 sig_type=std_logic lab=qb0}
N -360 -190 -380 -190 {lab=rst_n}
C {lab_pin.sym} -380 -190 0 0 {name=l27 sig_type=std_logic lab=rst_n}
N -360 -170 -380 -170 {lab=ck}
C {lab_pin.sym} -380 -170 0 0 {name=l28 sig_type=std_logic lab=ck}
N -240 -220 -220 -220 {lab=xp}
C {lab_pin.sym} -220 -220 0 1 {name=l29 sig_type=std_logic lab=xp}
N -240 -180 -220 -180 {lab=xpn}
C {lab_pin.sym} -220 -180 0 1 {name=l30 sig_type=std_logic lab=xpn}
N -300 -260 -300 -280 {lab=vdd}
C {lab_pin.sym} -300 -280 0 1 {name=l31 sig_type=std_logic lab=vdd}
N -300 -140 -300 -120 {lab=vss}
C {lab_pin.sym} -300 -120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 0 -200 0 0 {name=xr0}
N -60 -220 -80 -220 {lab=xp}
C {lab_pin.sym} -80 -220 0 0 {name=l33 sig_type=std_logic lab=xp}
N -60 -200 -80 -200 {lab=qb0}
C {lab_pin.sym} -80 -200 0 0 {name=l34 sig_type=std_logic lab=qb0}
N -60 -180 -80 -180 {lab=ck}
C {lab_pin.sym} -80 -180 0 0 {name=l35 sig_type=std_logic lab=ck}
N 60 -220 80 -220 {lab=x0}
C {lab_pin.sym} 80 -220 0 1 {name=l36 sig_type=std_logic lab=x0}
N 60 -180 80 -180 {lab=qb0}
C {lab_pin.sym} 80 -180 0 1 {name=l37 sig_type=std_logic lab=qb0}
N 0 -260 0 -280 {lab=vdd}
C {lab_pin.sym} 0 -280 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 0 -140 0 -120 {lab=vss}
C {lab_pin.sym} 0 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {np_ck_inv_ff.sym} 250 -60 0 0 {name=xu0}
N 210 -60 190 -60 {lab=x0}
C {lab_pin.sym} 190 -60 0 0 {name=l40 sig_type=std_logic lab=x0}
N 290 -60 310 -60 {lab=dn0}
C {lab_pin.sym} 310 -60 0 1 {name=l41 sig_type=std_logic lab=dn0}
N 250 -100 250 -120 {lab=vdd}
C {lab_pin.sym} 250 -120 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 250 -20 250 0 {lab=vss}
C {lab_pin.sym} 250 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 450 -200 0 0 {name=xr1}
N 390 -220 370 -220 {lab=x0}
C {lab_pin.sym} 370 -220 0 0 {name=l44 sig_type=std_logic lab=x0}
N 390 -200 370 -200 {lab=rst_n}
C {lab_pin.sym} 370 -200 0 0 {name=l45 sig_type=std_logic lab=rst_n}
N 390 -180 370 -180 {lab=ck}
C {lab_pin.sym} 370 -180 0 0 {name=l46 sig_type=std_logic lab=ck}
N 510 -220 530 -220 {lab=x1}
C {lab_pin.sym} 530 -220 0 1 {name=l47 sig_type=std_logic lab=x1}
N 510 -180 530 -180 {lab=qb1}
C {lab_pin.sym} 530 -180 0 1 {name=l48 sig_type=std_logic lab=qb1}
N 450 -260 450 -280 {lab=vdd}
C {lab_pin.sym} 450 -280 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 450 -140 450 -120 {lab=vss}
C {lab_pin.sym} 450 -120 0 1 {name=l50 sig_type=std_logic lab=vss}
C {np_ck_inv_ff.sym} 700 -60 0 0 {name=xu1}
N 660 -60 640 -60 {lab=x1}
C {lab_pin.sym} 640 -60 0 0 {name=l51 sig_type=std_logic lab=x1}
N 740 -60 760 -60 {lab=dn1}
C {lab_pin.sym} 760 -60 0 1 {name=l52 sig_type=std_logic lab=dn1}
N 700 -100 700 -120 {lab=vdd}
C {lab_pin.sym} 700 -120 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 700 -20 700 0 {lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 900 -200 0 0 {name=xr2}
N 840 -220 820 -220 {lab=x1}
C {lab_pin.sym} 820 -220 0 0 {name=l55 sig_type=std_logic lab=x1}
N 840 -200 820 -200 {lab=rst_n}
C {lab_pin.sym} 820 -200 0 0 {name=l56 sig_type=std_logic lab=rst_n}
N 840 -180 820 -180 {lab=ck}
C {lab_pin.sym} 820 -180 0 0 {name=l57 sig_type=std_logic lab=ck}
N 960 -220 980 -220 {lab=x2}
C {lab_pin.sym} 980 -220 0 1 {name=l58 sig_type=std_logic lab=x2}
N 960 -180 980 -180 {lab=qb2}
C {lab_pin.sym} 980 -180 0 1 {name=l59 sig_type=std_logic lab=qb2}
N 900 -260 900 -280 {lab=vdd}
C {lab_pin.sym} 900 -280 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 900 -140 900 -120 {lab=vss}
C {lab_pin.sym} 900 -120 0 1 {name=l61 sig_type=std_logic lab=vss}
C {np_ck_inv_ff.sym} 1150 -60 0 0 {name=xu2}
N 1110 -60 1090 -60 {lab=x2}
C {lab_pin.sym} 1090 -60 0 0 {name=l62 sig_type=std_logic lab=x2}
N 1190 -60 1210 -60 {lab=dn2}
C {lab_pin.sym} 1210 -60 0 1 {name=l63 sig_type=std_logic lab=dn2}
N 1150 -100 1150 -120 {lab=vdd}
C {lab_pin.sym} 1150 -120 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 1150 -20 1150 0 {lab=vss}
C {lab_pin.sym} 1150 0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 1350 -200 0 0 {name=xr3}
N 1290 -220 1270 -220 {lab=x2}
C {lab_pin.sym} 1270 -220 0 0 {name=l66 sig_type=std_logic lab=x2}
N 1290 -200 1270 -200 {lab=rst_n}
C {lab_pin.sym} 1270 -200 0 0 {name=l67 sig_type=std_logic lab=rst_n}
N 1290 -180 1270 -180 {lab=ck}
C {lab_pin.sym} 1270 -180 0 0 {name=l68 sig_type=std_logic lab=ck}
N 1410 -220 1430 -220 {lab=x3}
C {lab_pin.sym} 1430 -220 0 1 {name=l69 sig_type=std_logic lab=x3}
N 1410 -180 1430 -180 {lab=qb3}
C {lab_pin.sym} 1430 -180 0 1 {name=l70 sig_type=std_logic lab=qb3}
N 1350 -260 1350 -280 {lab=vdd}
C {lab_pin.sym} 1350 -280 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1350 -140 1350 -120 {lab=vss}
C {lab_pin.sym} 1350 -120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {np_ck_inv_ff.sym} 1600 -60 0 0 {name=xu3}
N 1560 -60 1540 -60 {lab=x3}
C {lab_pin.sym} 1540 -60 0 0 {name=l73 sig_type=std_logic lab=x3}
N 1640 -60 1660 -60 {lab=dn3}
C {lab_pin.sym} 1660 -60 0 1 {name=l74 sig_type=std_logic lab=dn3}
N 1600 -100 1600 -120 {lab=vdd}
C {lab_pin.sym} 1600 -120 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1600 -20 1600 0 {lab=vss}
C {lab_pin.sym} 1600 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {retiming} -400 20 0 0 0.4 0.4 {}
C {np_ck_dff.sym} 0 150 0 0 {name=xt0}
N -60 130 -80 130 {lab=dn0}
C {lab_pin.sym} -80 130 0 0 {name=l77 sig_type=std_logic lab=dn0}
N -60 150 -80 150 {lab=vdd}
C {lab_pin.sym} -80 150 0 0 {name=l78 sig_type=std_logic lab=vdd}
N -60 170 -80 170 {lab=ckt}
C {lab_pin.sym} -80 170 0 0 {name=l79 sig_type=std_logic lab=ckt}
N 60 130 80 130 {lab=pn0}
C {lab_pin.sym} 80 130 0 1 {name=l80 sig_type=std_logic lab=pn0}
N 60 170 80 170 {lab=p0}
C {lab_pin.sym} 80 170 0 1 {name=l81 sig_type=std_logic lab=p0}
N 0 90 0 70 {lab=vdd}
C {lab_pin.sym} 0 70 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 0 210 0 230 {lab=vss}
C {lab_pin.sym} 0 230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 450 150 0 0 {name=xt1}
N 390 130 370 130 {lab=dn1}
C {lab_pin.sym} 370 130 0 0 {name=l84 sig_type=std_logic lab=dn1}
N 390 150 370 150 {lab=vdd}
C {lab_pin.sym} 370 150 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 390 170 370 170 {lab=ckt}
C {lab_pin.sym} 370 170 0 0 {name=l86 sig_type=std_logic lab=ckt}
N 510 130 530 130 {lab=pn1}
C {lab_pin.sym} 530 130 0 1 {name=l87 sig_type=std_logic lab=pn1}
N 510 170 530 170 {lab=p1}
C {lab_pin.sym} 530 170 0 1 {name=l88 sig_type=std_logic lab=p1}
N 450 90 450 70 {lab=vdd}
C {lab_pin.sym} 450 70 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 450 210 450 230 {lab=vss}
C {lab_pin.sym} 450 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 900 150 0 0 {name=xt2}
N 840 130 820 130 {lab=dn2}
C {lab_pin.sym} 820 130 0 0 {name=l91 sig_type=std_logic lab=dn2}
N 840 150 820 150 {lab=vdd}
C {lab_pin.sym} 820 150 0 0 {name=l92 sig_type=std_logic lab=vdd}
N 840 170 820 170 {lab=ckt}
C {lab_pin.sym} 820 170 0 0 {name=l93 sig_type=std_logic lab=ckt}
N 960 130 980 130 {lab=pn2}
C {lab_pin.sym} 980 130 0 1 {name=l94 sig_type=std_logic lab=pn2}
N 960 170 980 170 {lab=p2}
C {lab_pin.sym} 980 170 0 1 {name=l95 sig_type=std_logic lab=p2}
N 900 90 900 70 {lab=vdd}
C {lab_pin.sym} 900 70 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 900 210 900 230 {lab=vss}
C {lab_pin.sym} 900 230 0 1 {name=l97 sig_type=std_logic lab=vss}
C {np_ck_dff.sym} 1350 150 0 0 {name=xt3}
N 1290 130 1270 130 {lab=dn3}
C {lab_pin.sym} 1270 130 0 0 {name=l98 sig_type=std_logic lab=dn3}
N 1290 150 1270 150 {lab=vdd}
C {lab_pin.sym} 1270 150 0 0 {name=l99 sig_type=std_logic lab=vdd}
N 1290 170 1270 170 {lab=ckt}
C {lab_pin.sym} 1270 170 0 0 {name=l100 sig_type=std_logic lab=ckt}
N 1410 130 1430 130 {lab=pn3}
C {lab_pin.sym} 1430 130 0 1 {name=l101 sig_type=std_logic lab=pn3}
N 1410 170 1430 170 {lab=p3}
C {lab_pin.sym} 1430 170 0 1 {name=l102 sig_type=std_logic lab=p3}
N 1350 90 1350 70 {lab=vdd}
C {lab_pin.sym} 1350 70 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 1350 210 1350 230 {lab=vss}
C {lab_pin.sym} 1350 230 0 1 {name=l104 sig_type=std_logic lab=vss}
T {phase drivers} -400 360 0 0 0.4 0.4 {}
C {np_ck_nand3_ph.sym} -100 480 0 0 {name=xg0}
N -150 460 -170 460 {lab=y3}
C {lab_pin.sym} -170 460 0 0 {name=l105 sig_type=std_logic lab=y3}
N -150 480 -170 480 {lab=p0}
C {lab_pin.sym} -170 480 0 0 {name=l106 sig_type=std_logic lab=p0}
N -150 500 -170 500 {lab=rst_n}
C {lab_pin.sym} -170 500 0 0 {name=l107 sig_type=std_logic lab=rst_n}
N -40 480 -20 480 {lab=y0}
C {lab_pin.sym} -20 480 0 1 {name=l108 sig_type=std_logic lab=y0}
N -100 430 -100 410 {lab=vdd}
C {lab_pin.sym} -100 410 0 1 {name=l109 sig_type=std_logic lab=vdd}
N -100 530 -100 550 {lab=vss}
C {lab_pin.sym} -100 550 0 1 {name=l110 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} -100 640 0 0 {name=xg0b}
N -150 620 -170 620 {lab=y3}
C {lab_pin.sym} -170 620 0 0 {name=l111 sig_type=std_logic lab=y3}
N -150 640 -170 640 {lab=p0}
C {lab_pin.sym} -170 640 0 0 {name=l112 sig_type=std_logic lab=p0}
N -150 660 -170 660 {lab=rst_n}
C {lab_pin.sym} -170 660 0 0 {name=l113 sig_type=std_logic lab=rst_n}
N -40 640 -20 640 {lab=y0}
C {lab_pin.sym} -20 640 0 1 {name=l114 sig_type=std_logic lab=y0}
N -100 590 -100 570 {lab=vdd}
C {lab_pin.sym} -100 570 0 1 {name=l115 sig_type=std_logic lab=vdd}
N -100 690 -100 710 {lab=vss}
C {lab_pin.sym} -100 710 0 1 {name=l116 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} -100 800 0 0 {name=xg0c}
N -150 780 -170 780 {lab=y3}
C {lab_pin.sym} -170 780 0 0 {name=l117 sig_type=std_logic lab=y3}
N -150 800 -170 800 {lab=p0}
C {lab_pin.sym} -170 800 0 0 {name=l118 sig_type=std_logic lab=p0}
N -150 820 -170 820 {lab=rst_n}
C {lab_pin.sym} -170 820 0 0 {name=l119 sig_type=std_logic lab=rst_n}
N -40 800 -20 800 {lab=y0}
C {lab_pin.sym} -20 800 0 1 {name=l120 sig_type=std_logic lab=y0}
N -100 750 -100 730 {lab=vdd}
C {lab_pin.sym} -100 730 0 1 {name=l121 sig_type=std_logic lab=vdd}
N -100 850 -100 870 {lab=vss}
C {lab_pin.sym} -100 870 0 1 {name=l122 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 110 480 0 0 {name=xo0}
N 70 480 50 480 {lab=y0}
C {lab_pin.sym} 50 480 0 0 {name=l123 sig_type=std_logic lab=y0}
N 150 480 170 480 {lab=ph0}
C {lab_pin.sym} 170 480 0 1 {name=l124 sig_type=std_logic lab=ph0}
N 110 440 110 420 {lab=vdd}
C {lab_pin.sym} 110 420 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 110 520 110 540 {lab=vss}
C {lab_pin.sym} 110 540 0 1 {name=l126 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 350 480 0 0 {name=xg1}
N 300 460 280 460 {lab=y0}
C {lab_pin.sym} 280 460 0 0 {name=l127 sig_type=std_logic lab=y0}
N 300 480 280 480 {lab=p1}
C {lab_pin.sym} 280 480 0 0 {name=l128 sig_type=std_logic lab=p1}
N 300 500 280 500 {lab=rst_n}
C {lab_pin.sym} 280 500 0 0 {name=l129 sig_type=std_logic lab=rst_n}
N 410 480 430 480 {lab=y1}
C {lab_pin.sym} 430 480 0 1 {name=l130 sig_type=std_logic lab=y1}
N 350 430 350 410 {lab=vdd}
C {lab_pin.sym} 350 410 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 350 530 350 550 {lab=vss}
C {lab_pin.sym} 350 550 0 1 {name=l132 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 350 640 0 0 {name=xg1b}
N 300 620 280 620 {lab=y0}
C {lab_pin.sym} 280 620 0 0 {name=l133 sig_type=std_logic lab=y0}
N 300 640 280 640 {lab=p1}
C {lab_pin.sym} 280 640 0 0 {name=l134 sig_type=std_logic lab=p1}
N 300 660 280 660 {lab=rst_n}
C {lab_pin.sym} 280 660 0 0 {name=l135 sig_type=std_logic lab=rst_n}
N 410 640 430 640 {lab=y1}
C {lab_pin.sym} 430 640 0 1 {name=l136 sig_type=std_logic lab=y1}
N 350 590 350 570 {lab=vdd}
C {lab_pin.sym} 350 570 0 1 {name=l137 sig_type=std_logic lab=vdd}
N 350 690 350 710 {lab=vss}
C {lab_pin.sym} 350 710 0 1 {name=l138 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 350 800 0 0 {name=xg1c}
N 300 780 280 780 {lab=y0}
C {lab_pin.sym} 280 780 0 0 {name=l139 sig_type=std_logic lab=y0}
N 300 800 280 800 {lab=p1}
C {lab_pin.sym} 280 800 0 0 {name=l140 sig_type=std_logic lab=p1}
N 300 820 280 820 {lab=rst_n}
C {lab_pin.sym} 280 820 0 0 {name=l141 sig_type=std_logic lab=rst_n}
N 410 800 430 800 {lab=y1}
C {lab_pin.sym} 430 800 0 1 {name=l142 sig_type=std_logic lab=y1}
N 350 750 350 730 {lab=vdd}
C {lab_pin.sym} 350 730 0 1 {name=l143 sig_type=std_logic lab=vdd}
N 350 850 350 870 {lab=vss}
C {lab_pin.sym} 350 870 0 1 {name=l144 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 560 480 0 0 {name=xo1}
N 520 480 500 480 {lab=y1}
C {lab_pin.sym} 500 480 0 0 {name=l145 sig_type=std_logic lab=y1}
N 600 480 620 480 {lab=ph1}
C {lab_pin.sym} 620 480 0 1 {name=l146 sig_type=std_logic lab=ph1}
N 560 440 560 420 {lab=vdd}
C {lab_pin.sym} 560 420 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 560 520 560 540 {lab=vss}
C {lab_pin.sym} 560 540 0 1 {name=l148 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 800 480 0 0 {name=xg2}
N 750 460 730 460 {lab=y1}
C {lab_pin.sym} 730 460 0 0 {name=l149 sig_type=std_logic lab=y1}
N 750 480 730 480 {lab=p2}
C {lab_pin.sym} 730 480 0 0 {name=l150 sig_type=std_logic lab=p2}
N 750 500 730 500 {lab=rst_n}
C {lab_pin.sym} 730 500 0 0 {name=l151 sig_type=std_logic lab=rst_n}
N 860 480 880 480 {lab=y2}
C {lab_pin.sym} 880 480 0 1 {name=l152 sig_type=std_logic lab=y2}
N 800 430 800 410 {lab=vdd}
C {lab_pin.sym} 800 410 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 800 530 800 550 {lab=vss}
C {lab_pin.sym} 800 550 0 1 {name=l154 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 800 640 0 0 {name=xg2b}
N 750 620 730 620 {lab=y1}
C {lab_pin.sym} 730 620 0 0 {name=l155 sig_type=std_logic lab=y1}
N 750 640 730 640 {lab=p2}
C {lab_pin.sym} 730 640 0 0 {name=l156 sig_type=std_logic lab=p2}
N 750 660 730 660 {lab=rst_n}
C {lab_pin.sym} 730 660 0 0 {name=l157 sig_type=std_logic lab=rst_n}
N 860 640 880 640 {lab=y2}
C {lab_pin.sym} 880 640 0 1 {name=l158 sig_type=std_logic lab=y2}
N 800 590 800 570 {lab=vdd}
C {lab_pin.sym} 800 570 0 1 {name=l159 sig_type=std_logic lab=vdd}
N 800 690 800 710 {lab=vss}
C {lab_pin.sym} 800 710 0 1 {name=l160 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 800 800 0 0 {name=xg2c}
N 750 780 730 780 {lab=y1}
C {lab_pin.sym} 730 780 0 0 {name=l161 sig_type=std_logic lab=y1}
N 750 800 730 800 {lab=p2}
C {lab_pin.sym} 730 800 0 0 {name=l162 sig_type=std_logic lab=p2}
N 750 820 730 820 {lab=rst_n}
C {lab_pin.sym} 730 820 0 0 {name=l163 sig_type=std_logic lab=rst_n}
N 860 800 880 800 {lab=y2}
C {lab_pin.sym} 880 800 0 1 {name=l164 sig_type=std_logic lab=y2}
N 800 750 800 730 {lab=vdd}
C {lab_pin.sym} 800 730 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 800 850 800 870 {lab=vss}
C {lab_pin.sym} 800 870 0 1 {name=l166 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 1010 480 0 0 {name=xo2}
N 970 480 950 480 {lab=y2}
C {lab_pin.sym} 950 480 0 0 {name=l167 sig_type=std_logic lab=y2}
N 1050 480 1070 480 {lab=ph2}
C {lab_pin.sym} 1070 480 0 1 {name=l168 sig_type=std_logic lab=ph2}
N 1010 440 1010 420 {lab=vdd}
C {lab_pin.sym} 1010 420 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 1010 520 1010 540 {lab=vss}
C {lab_pin.sym} 1010 540 0 1 {name=l170 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 1250 480 0 0 {name=xg3}
N 1200 460 1180 460 {lab=y2}
C {lab_pin.sym} 1180 460 0 0 {name=l171 sig_type=std_logic lab=y2}
N 1200 480 1180 480 {lab=p3}
C {lab_pin.sym} 1180 480 0 0 {name=l172 sig_type=std_logic lab=p3}
N 1200 500 1180 500 {lab=rst_n}
C {lab_pin.sym} 1180 500 0 0 {name=l173 sig_type=std_logic lab=rst_n}
N 1310 480 1330 480 {lab=y3}
C {lab_pin.sym} 1330 480 0 1 {name=l174 sig_type=std_logic lab=y3}
N 1250 430 1250 410 {lab=vdd}
C {lab_pin.sym} 1250 410 0 1 {name=l175 sig_type=std_logic lab=vdd}
N 1250 530 1250 550 {lab=vss}
C {lab_pin.sym} 1250 550 0 1 {name=l176 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 1250 640 0 0 {name=xg3b}
N 1200 620 1180 620 {lab=y2}
C {lab_pin.sym} 1180 620 0 0 {name=l177 sig_type=std_logic lab=y2}
N 1200 640 1180 640 {lab=p3}
C {lab_pin.sym} 1180 640 0 0 {name=l178 sig_type=std_logic lab=p3}
N 1200 660 1180 660 {lab=rst_n}
C {lab_pin.sym} 1180 660 0 0 {name=l179 sig_type=std_logic lab=rst_n}
N 1310 640 1330 640 {lab=y3}
C {lab_pin.sym} 1330 640 0 1 {name=l180 sig_type=std_logic lab=y3}
N 1250 590 1250 570 {lab=vdd}
C {lab_pin.sym} 1250 570 0 1 {name=l181 sig_type=std_logic lab=vdd}
N 1250 690 1250 710 {lab=vss}
C {lab_pin.sym} 1250 710 0 1 {name=l182 sig_type=std_logic lab=vss}
C {np_ck_nand3_ph.sym} 1250 800 0 0 {name=xg3c}
N 1200 780 1180 780 {lab=y2}
C {lab_pin.sym} 1180 780 0 0 {name=l183 sig_type=std_logic lab=y2}
N 1200 800 1180 800 {lab=p3}
C {lab_pin.sym} 1180 800 0 0 {name=l184 sig_type=std_logic lab=p3}
N 1200 820 1180 820 {lab=rst_n}
C {lab_pin.sym} 1180 820 0 0 {name=l185 sig_type=std_logic lab=rst_n}
N 1310 800 1330 800 {lab=y3}
C {lab_pin.sym} 1330 800 0 1 {name=l186 sig_type=std_logic lab=y3}
N 1250 750 1250 730 {lab=vdd}
C {lab_pin.sym} 1250 730 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 1250 850 1250 870 {lab=vss}
C {lab_pin.sym} 1250 870 0 1 {name=l188 sig_type=std_logic lab=vss}
C {np_ck_inv_ph.sym} 1460 480 0 0 {name=xo3}
N 1420 480 1400 480 {lab=y3}
C {lab_pin.sym} 1400 480 0 0 {name=l189 sig_type=std_logic lab=y3}
N 1500 480 1520 480 {lab=ph3}
C {lab_pin.sym} 1520 480 0 1 {name=l190 sig_type=std_logic lab=ph3}
N 1460 440 1460 420 {lab=vdd}
C {lab_pin.sym} 1460 420 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 1460 520 1460 540 {lab=vss}
C {lab_pin.sym} 1460 540 0 1 {name=l192 sig_type=std_logic lab=vss}
T {generated by scripts/clkgen_schematic.py from the tables of doc/clkgen.md} -700 -760 0 0 0.4 0.4 {}
