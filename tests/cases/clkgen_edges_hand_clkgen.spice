* a clock buffer and one phase driver, for the hand current test

.subckt inv a y vdd vss wn=1u wp=2u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends

.subckt np_clkgen clk rst_n ph0 ph1 ph2 ph3 vdd vss
xb1 clk ckb vdd vss inv
xb1b ckb ck vdd vss inv wn=3u wp=6u
+ ng=3
xo0 ck ph0 vdd vss inv wn=2u wp=4u ng=2
.ends
