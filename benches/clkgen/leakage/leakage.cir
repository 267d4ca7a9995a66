* np4 leakage check: np_swpair switch pairs driven by ideal four-phase pulses placed at given edges

* corner.inc holds the .lib sections and .temp of the corner, params.inc the parameters of the run
* and paths.inc the subcircuit np_pathcap, one path capacitor written as repeated cap_cmim or np_capunit
* units; np_rser.spice and np_swpair.spice are novtile's netlists, which leakage.py copies into the run folder
.include corner.inc
.include params.inc
.include paths.inc
.include np_rser.spice
.include np_swpair.spice

.param period={1/fs} quarter={period/4}
.csparam tstep={tstep}
.csparam tstart={settle*period}
.csparam tstop={(settle + window)*period}
.csparam clockcheck={clockcheck}
.csparam drives={drives}
.csparam amplitude={amplitude}
.csparam fin={fin}

* input and series resistor (a b vss), bulk at 0 V
vin in 0 dc 0 sin(0 {amplitude} {fin} 0 0 {phase})
xrser in com 0 np_rser

* four-phase clock, 0 to 1.2 V, phase k starting its rise at delay_k and staying high for width_k
vp0 p0 0 pulse(0 {vdd} {delay0} {trise} {tfall} {width0} {period})
vp1 p1 0 pulse(0 {vdd} {delay1} {trise} {tfall} {width1} {period})
vp2 p2 0 pulse(0 {vdd} {delay2} {trise} {tfall} {width2} {period})
vp3 p3 0 pulse(0 {vdd} {delay3} {trise} {tfall} {width3} {period})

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
set wr_singlescale
set wr_vecnames
* with drives set, one run holds the cosine, negated cosine and sine drives, so all three see the same
* mismatch sample; the device parameters are written after the first and the last
if $&drives
  save v(out)
  alter @vin[sin] = [ 0 $&amplitude $&fin 0 0 90 ]
  tran $&tstep $&tstop $&tstart $&tstep
  show all : delvto factuo l w capacitance nsmm_rsh nsmm_w nsmm_l > devices_first.txt
  linearize v(out)
  wrdata out_cos.dat v(out)
  destroy all
  alter @vin[sin] = [ 0 $&amplitude $&fin 0 0 -90 ]
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(out)
  wrdata out_negcos.dat v(out)
  destroy all
  alter @vin[sin] = [ 0 $&amplitude $&fin 0 0 0 ]
  tran $&tstep $&tstop $&tstart $&tstep
  show all : delvto factuo l w capacitance nsmm_rsh nsmm_w nsmm_l > devices_last.txt
  linearize v(out)
  wrdata out_sin.dat v(out)
else
  tran $&tstep $&tstop $&tstart $&tstep
* a clock check writes the four phases at the simulator's own time points, a study run the output on the step grid
  if $&clockcheck
    wrdata clocks.dat v(p0) v(p1) v(p2) v(p3)
  else
    linearize v(out)
    wrdata out.dat v(out)
  end
end
.endc

.end
