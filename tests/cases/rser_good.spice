* np_rser test case, one rppd of 1 kohm
.subckt np_rser a b vss
XR1 a b vss rppd w=2u l=7.445u
.ends np_rser
