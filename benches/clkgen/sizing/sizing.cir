* np_clkgen sizing deck, four np_swpair loads and 5 fF of wiring on each phase

.lib cornerMOSlv.lib mos_tt
.include np_clkgen_hand.spice
* novtile's netlist, which run.py edges copies beside this deck from build/np4
.include np_swpair.spice
.temp 27

vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0.25n 30p 30p 220p 500p)
vrst rst_n 0 pwl(0 0 1.1n 0 1.13n 1.2)
x1 clk rst_n ph0 ph1 ph2 ph3 vdd 0 np_clkgen

* switch pairs as com cap out ph vss, their channels left open
xl0 com0 cap0 out0 ph0 0 np_swpair
xl1 com1 cap1 out1 ph1 0 np_swpair
xl2 com2 cap2 out2 ph2 0 np_swpair
xl3 com3 cap3 out3 ph3 0 np_swpair
cw0 ph0 0 5f
cw1 ph1 0 5f
cw2 ph2 0 5f
cw3 ph3 0 5f

.control
tran 1p 12n
meas tran idd avg i(vdd) from=4n to=12n
set wr_singlescale
wrdata ph.dat v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
