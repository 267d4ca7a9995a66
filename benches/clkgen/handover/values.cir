* element values of the handover study at one corner: rppd series resistor, one cap_cmim unit,
* on-resistance of the series and read switches at a gate drive of 1.2 V

* corner.inc holds the .lib sections and .temp of the corner
.include corner.inc

* rppd with the 50 mV peak of the input across it, bulk at 0 V
vr a 0 dc 50m
xr a 0 0 rppd w=2u l=7.465u
* one cap_cmim unit, from the current at 1 MHz
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=25.8u l=25.8u
vgate gate 0 1.2
vseries series 0 1m
vread read 0 1m
xseries series gate 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xread read gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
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
