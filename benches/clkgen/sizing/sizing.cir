* np_clkgen sizing deck, four kit switch pairs and 5 fF of wiring on each phase

.lib cornerMOSlv.lib mos_tt
.include np_clkgen_hand.spice
.temp 27

vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0.25n 30p 30p 220p 500p)
vrst rst_n 0 pwl(0 0 1.1n 0 1.13n 1.2)
x1 clk rst_n ph0 ph1 ph2 ph3 vdd 0 np_clkgen

.subckt swload ph
xs a ph b 0 sg13_lv_nmos w=3u l=0.13u ng=1
xr b ph c 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends
xl0 ph0 swload
xl1 ph1 swload
xl2 ph2 swload
xl3 ph3 swload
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
