* element values of the handover study at one corner: np_rser, one np_capunit and the series and read
* switches of np_swpair at a gate drive of 1.2 V

* corner.inc holds the .lib sections and .temp of the corner, and run.py copies novtile's netlists beside it
.include corner.inc
.include np_rser.spice
.include np_capunit.spice
.include np_swpair.spice

* np_rser with the 50 mV peak of the input across it, vss at 0 V
vr a 0 dc 50m
xr a 0 0 np_rser
* one np_capunit, from the current at 1 MHz
vc c 0 dc 0 ac 1
xc c 0 np_capunit
* pairs as com cap out ph vss; the other switch of each pair has both ends on one node and carries no current
vgate gate 0 1.2
vseries series 0 1m
vread read 0 1m
xseries series 0 0 gate 0 np_swpair
xread read read 0 gate 0 np_swpair

.control
set numdgt=8
op
let rser_ohm = 50m / (-i(vr))
let ron_series_ohm = 1m / (-i(vseries))
let ron_read_ohm = 1m / (-i(vread))
print rser_ohm ron_series_ohm ron_read_ohm > values.txt
ac lin 1 1meg 1meg
let unit_pf = abs(i(vc)) / (2 * pi * 1meg) * 1e12
print unit_pf >> values.txt
.endc

.end
