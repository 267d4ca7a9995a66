* np4 before the tiler: four np_swpair switch pairs, np_rser and path capacitors of np_capunit units, driven by the extracted np_clkgen or by ideal pulses at its measured edges

* params.inc holds the corner, the run's parameters, the netlists and the instance lines of the phase source;
* paths.inc holds np_pathcap, the path capacitor of the run's code as repeated np_capunit instances
.include params.inc
.include paths.inc

* the operating point with np_clkgen at ss_cold and +50 mV on in came out as NaN without a path to
* ground at every node; 1 TOhm draws 50 fA from a path node at 50 mV, whose 9 pF it discharges in 9 s
.option rshunt=1e12

.param period=2n clkperiod=500p edge=30p
* three rising edges of clk clear the ring and the retiming, and rst_n crosses 0.6 V 0.27 ns after the third
.param release={520p + 2*clkperiod}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam measure_from={measure_from}
.csparam measure_to={measure_to}
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 250p {edge} {edge} {clkperiod/2 - edge} {clkperiod})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 30p} {vdd})

* the input sources of the run are in params.inc; series resistor (a b vss)
xrser in com 0 np_rser

* switch pairs (com cap out ph vss) and path capacitors
xp0 com ck0 out ph0 0 np_swpair
xc0 ck0 np_pathcap
xp1 com ck1 out ph1 0 np_swpair
xc1 ck1 np_pathcap
xp2 com ck2 out ph2 0 np_swpair
xc2 ck2 np_pathcap
xp3 com ck3 out ph3 0 np_swpair
xc3 ck3 np_pathcap

* planned wiring between the cells, and the load
cwcom com 0 {wire_com}
cwout out 0 {wire_out}
cload out 0 {load}

.control
tran $&tstep $&tstop
meas tran idd_avg avg i(vdd) from=$&measure_from to=$&measure_to
print idd_avg
set wr_singlescale
set wr_vecnames
linearize v(ck0) v(ck1) v(ck2) v(ck3) v(out) v(com)
wrdata waves.dat v(ck0) v(ck1) v(ck2) v(ck3) v(out) v(com)
.endc

.end
