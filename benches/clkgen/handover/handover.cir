* np4 handover study: np_swpair switch pairs driven by ideal four-phase pulses with a set gap between adjacent phases

* corner.inc holds the .lib sections and .temp of the corner, params.inc the parameters of the run
* and paths.inc the subcircuit np_pathcap, one path capacitor written as repeated cap_cmim units;
* np_swpair.spice is novtile's netlist, which run.py copies into the run folder
.include corner.inc
.include params.inc
.include paths.inc
.include np_swpair.spice

.param period={1/fs} quarter={period/4}
.csparam tstep={tstep}
.csparam tstart={settle*period}
.csparam tstop={(settle + window)*period}
.csparam clockcheck={clockcheck}

* input and series resistor, rppd of 2 um by 7.465 um (1000 Ohm at res_typ), bulk at 0 V
vin in 0 dc 0 sin(0 {amplitude} {fin} 0 0 {phase})
xrser in com 0 rppd w=2u l=7.465u

* four-phase clock, 0 to 1.2 V, rise and fall linear over trise and tfall (0 to 100 %)
* phase k rises through 0.6 V at t0 + k*quarter + gap/2 and falls through 0.6 V at t0 + (k+1)*quarter - gap/2,
* so phase k+1 rises through 0.6 V gap after phase k falls through it (negative gap: overlap)
.param td0={t0 + gap/2 - trise/2}
.param width={quarter - gap - trise/2 - tfall/2}
vp0 p0 0 pulse(0 {vdd} {td0 + 0*quarter} {trise} {tfall} {width} {period})
vp1 p1 0 pulse(0 {vdd} {td0 + 1*quarter} {trise} {tfall} {width} {period})
vp2 p2 0 pulse(0 {vdd} {td0 + 2*quarter} {trise} {tfall} {width} {period})
vp3 p3 0 pulse(0 {vdd} {td0 + 3*quarter} {trise} {tfall} {width} {period})

* switch pairs (com cap out ph vss): series switch from com to the path node, read switch from the path
* node to out, bulk at 0 V
xp0 com ck0 out p0 0 np_swpair
xc0 ck0 np_pathcap
xp1 com ck1 out p1 0 np_swpair
xc1 ck1 np_pathcap
xp2 com ck2 out p2 0 np_swpair
xc2 ck2 np_pathcap
xp3 com ck3 out p3 0 np_swpair
xc3 ck3 np_pathcap

* load
cload out 0 {load}

.control
tran $&tstep $&tstop $&tstart $&tstep
set wr_singlescale
set wr_vecnames
* a clock check writes the four phases at the simulator's own time points, a study run the output on the step grid
if $&clockcheck
  wrdata clocks.dat v(p0) v(p1) v(p2) v(p3)
else
  linearize v(out)
  wrdata out.dat v(out)
end
.endc

.end
