* np_clkgen edge timing with four np_swpair loads

* corner libraries, temperature, seed, netlists and the instance lines come from params.inc
.include params.inc

.param period=500p edge=30p
* three rising edges of clk clear the ring and the retiming, and rst_n crosses 0.6 V 0.27 ns after
* the third, away from the rising edges of the ring clock at every corner
.param release={520p + 2*period}
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 250p {edge} {edge} {period/2 - edge} {period})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 30p} 1.2)

* switch terminals of the loads
vcom0 com0 0 0
vcap0 cap0 0 0
vout0 out0 0 0
vcom1 com1 0 0
vcap1 cap1 0 0
vout1 out1 0 0
vcom2 com2 0 0
vcap2 cap2 0 0
vout2 out2 0 0
vcom3 com3 0 0
vcap3 cap3 0 0
vout3 out3 0 0

.control
tran 1p 16n
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(clk) v(ph0) v(ph1) v(ph2) v(ph3) i(vdd)
.endc

.end
