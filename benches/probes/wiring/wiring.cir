* np4 switched wiring capacitance probe, code 4, tt, 27 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include params.inc
.temp 27

.param fs=500meg period={1/fs} edge=20p
.param c0=5p unit=1p code=4
.param cpath={c0 + code*unit}
.csparam tstep={tstep}
.csparam tstart={settle*period}
.csparam tstop={(settle + window)*period}

* input and series resistor
vin in 0 dc 0 sin(0 50m {fs} 0 0 {phase})
rser in com 1k

* four-phase clock, 50 % points at k*period/4 + edge/2
vp0 p0 0 pulse(0 1.2 {0*period/4} {edge} {edge} {period/4 - edge} {period})
vp1 p1 0 pulse(0 1.2 {1*period/4} {edge} {edge} {period/4 - edge} {period})
vp2 p2 0 pulse(0 1.2 {2*period/4} {edge} {edge} {period/4 - edge} {period})
vp3 p3 0 pulse(0 1.2 {3*period/4} {edge} {edge} {period/4 - edge} {period})

* ideal switches toggle at 0.6 V, where adjacent clocks cross
.model idealsw sw vt=0.6 vh=0 ron=1m roff=1e12

* switch pairs and path capacitors, selected by pairs (0 kit transistors, 1 ideal switches, 2 np_swpair cells,
* 3 ideal switches read on the next phase)
.if (pairs == 1)
ss0 com ck0 p0 0 idealsw
sr0 ck0 out p0 0 idealsw
cp0 ck0 0 {cpath}
ss1 com ck1 p1 0 idealsw
sr1 ck1 out p1 0 idealsw
cp1 ck1 0 {cpath}
ss2 com ck2 p2 0 idealsw
sr2 ck2 out p2 0 idealsw
cp2 ck2 0 {cpath}
ss3 com ck3 p3 0 idealsw
sr3 ck3 out p3 0 idealsw
cp3 ck3 0 {cpath}
.elseif (pairs == 3)
* the ideal case with every read switch on the next phase, a wrong read timing for the phase check of ideal_h0.py
ss0 com ck0 p0 0 idealsw
sr0 ck0 out p1 0 idealsw
cp0 ck0 0 {cpath}
ss1 com ck1 p1 0 idealsw
sr1 ck1 out p2 0 idealsw
cp1 ck1 0 {cpath}
ss2 com ck2 p2 0 idealsw
sr2 ck2 out p3 0 idealsw
cp2 ck2 0 {cpath}
ss3 com ck3 p3 0 idealsw
sr3 ck3 out p0 0 idealsw
cp3 ck3 0 {cpath}
.elseif (pairs == 2)
* params.inc includes the np_swpair netlist, or an empty stand-in when pairs is not 2
* the clocks reach ph through 1 Ohm, because extracted capacitance from ph straight to an ideal source stops ngspice with a time step too small
xp0 com ck0 out ph0 0 np_swpair
rph0 p0 ph0 1
cp0 ck0 0 {cpath}
xp1 com ck1 out ph1 0 np_swpair
rph1 p1 ph1 1
cp1 ck1 0 {cpath}
xp2 com ck2 out ph2 0 np_swpair
rph2 p2 ph2 1
cp2 ck2 0 {cpath}
xp3 com ck3 out ph3 0 np_swpair
rph3 p3 ph3 1
cp3 ck3 0 {cpath}
.else
xs0 com p0 ck0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xr0 ck0 p0 out 0 sg13_lv_nmos w=1u l=0.13u ng=1
cp0 ck0 0 {cpath}
xs1 com p1 ck1 0 sg13_lv_nmos w=3u l=0.13u ng=1
xr1 ck1 p1 out 0 sg13_lv_nmos w=1u l=0.13u ng=1
cp1 ck1 0 {cpath}
xs2 com p2 ck2 0 sg13_lv_nmos w=3u l=0.13u ng=1
xr2 ck2 p2 out 0 sg13_lv_nmos w=1u l=0.13u ng=1
cp2 ck2 0 {cpath}
xs3 com p3 ck3 0 sg13_lv_nmos w=3u l=0.13u ng=1
xr3 ck3 p3 out 0 sg13_lv_nmos w=1u l=0.13u ng=1
cp3 ck3 0 {cpath}
.endif

* load and wiring
cload out 0 {load}
cwire_com com 0 {extra_com}
cwire_out out 0 {extra_out}

.control
tran $&tstep $&tstop $&tstart $&tstep
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata out.dat v(out)
.endc

.end
