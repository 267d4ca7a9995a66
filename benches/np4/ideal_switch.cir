* np4 with ideal switches, ideal R and C and wiring capacitance on com and out, driven from rest (uic)

* params.inc holds rser, rseries, rread, cpath, ccom, cout, gap, offset, amplitude, phase, periods, tstep and tmax;
* phase is 90 for the cosine, -90 for the negated cosine and 0 for the sine
.include params.inc

.param fs=500meg period={1/fs} edge=1p
.csparam tstep={tstep}
.csparam tstop={periods*period}
.csparam tmax={tmax}

* input and series resistor
vin in 0 dc 0 sin(0 {amplitude} {fs} 0 0 {phase})
rser in com {rser}

* phase p crosses 0.6 V at offset + p*period/4 + gap/2 and at offset + (p+1)*period/4 - gap/2
vp0 p0 0 pulse(0 1.2 {offset + 0*period/4 + gap/2 - edge/2} {edge} {edge} {period/4 - gap - edge} {period})
vp1 p1 0 pulse(0 1.2 {offset + 1*period/4 + gap/2 - edge/2} {edge} {edge} {period/4 - gap - edge} {period})
vp2 p2 0 pulse(0 1.2 {offset + 2*period/4 + gap/2 - edge/2} {edge} {edge} {period/4 - gap - edge} {period})
vp3 p3 0 pulse(0 1.2 {offset + 3*period/4 + gap/2 - edge/2} {edge} {edge} {period/4 - gap - edge} {period})

.model seriessw sw vt=0.6 vh=0 ron={rseries} roff=1e12
.model readsw sw vt=0.6 vh=0 ron={rread} roff=1e12

* switch pairs and path capacitors
ss0 com ck0 p0 0 seriessw
sr0 ck0 out p0 0 readsw
cp0 ck0 0 {cpath}
ss1 com ck1 p1 0 seriessw
sr1 ck1 out p1 0 readsw
cp1 ck1 0 {cpath}
ss2 com ck2 p2 0 seriessw
sr2 ck2 out p2 0 readsw
cp2 ck2 0 {cpath}
ss3 com ck3 p3 0 seriessw
sr3 ck3 out p3 0 readsw
cp3 ck3 0 {cpath}

* wiring, and the load on out
ccom com 0 {ccom}
cout out 0 {cout}

.control
tran $&tstep $&tstop 0 $&tmax uic
linearize v(ck0) v(ck1) v(ck2) v(ck3) v(out)
set wr_singlescale
set wr_vecnames
wrdata waves.dat v(ck0) v(ck1) v(ck2) v(ck3) v(out)
.endc

.end
