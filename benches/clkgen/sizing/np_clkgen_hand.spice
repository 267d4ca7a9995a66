* np_clkgen as sized by hand before the layout, for the sizing deck only
* the schematic of record is xschem/np_clkgen.sch

.subckt ck_inv a y vdd vss wn=0.5u wp=1u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends

.subckt ck_nand2 a b y vdd vss wn=0.6u wp=0.6u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna y a m vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

.subckt ck_nand3 a b c y vdd vss wn=0.9u wp=0.6u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends

.subckt ck_dff d e ck q qb vdd vss
x1 n4 n2 n1 vdd vss ck_nand2
x2 n1 ck n2 vdd vss ck_nand2
x3 n2 ck n4 n3 vdd vss ck_nand3
x4 n3 d e n4 vdd vss ck_nand3
x5 n2 lb lq vdd vss ck_nand2
x6 lq n3 lb vdd vss ck_nand2
x7 lb q vdd vss ck_inv wn=0.5u wp=1u
x8 lq qb vdd vss ck_inv wn=0.5u wp=1u
.ends

.subckt np_clkgen clk rst_n ph0 ph1 ph2 ph3 vdd vss
xb1 clk ckb vdd vss ck_inv wn=1u wp=2u
xb1b ckb ck vdd vss ck_inv wn=3u wp=6u ng=3
xb3 clk ckc vdd vss ck_inv wn=1u wp=2u
xb3b ckc ckt vdd vss ck_inv wn=3u wp=6u ng=3
xr0 d0 rst_n ck s0 x0 vdd vss ck_dff
xr1 x0 rst_n ck x1 qb1 vdd vss ck_dff
xr2 x1 rst_n ck x2 qb2 vdd vss ck_dff
xr3 x2 rst_n ck x3 qb3 vdd vss ck_dff
xs s0 qb1 qb2 d0 vdd vss ck_nand3
xu0 x0 dn0 vdd vss ck_inv wn=1u wp=2u
xu1 x1 dn1 vdd vss ck_inv wn=1u wp=2u
xu2 x2 dn2 vdd vss ck_inv wn=1u wp=2u
xu3 x3 dn3 vdd vss ck_inv wn=1u wp=2u
xt0 dn0 vdd ckt pn0 p0 vdd vss ck_dff
xt1 dn1 vdd ckt pn1 p1 vdd vss ck_dff
xt2 dn2 vdd ckt pn2 p2 vdd vss ck_dff
xt3 dn3 vdd ckt pn3 p3 vdd vss ck_dff
xg0 p0 y3 rst_n y0 vdd vss ck_nand3 wn=1u wp=1u
xg1 p1 y0 rst_n y1 vdd vss ck_nand3 wn=1u wp=1u
xg2 p2 y1 rst_n y2 vdd vss ck_nand3 wn=1u wp=1u
xg3 p3 y2 rst_n y3 vdd vss ck_nand3 wn=1u wp=1u
xo0 y0 ph0 vdd vss ck_inv wn=2u wp=4u ng=2
xo1 y1 ph1 vdd vss ck_inv wn=2u wp=4u ng=2
xo2 y2 ph2 vdd vss ck_inv wn=2u wp=4u ng=2
xo3 y3 ph3 vdd vss ck_inv wn=2u wp=4u ng=2
.ends
