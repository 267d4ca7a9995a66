* on-resistance of the np4 switches at a gate drive of 1.2 V, tt, 27 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

vgate gate 0 1.2
vseries series 0 1m
vread read 0 1m
xseries series gate 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xread read gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
op
let ron_series_ohm = 1m / (-i(vseries))
let ron_read_ohm = 1m / (-i(vread))
print ron_series_ohm ron_read_ohm > ron.txt
.endc

.end
