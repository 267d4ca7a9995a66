* np_rser test case, two rppd in parallel
.subckt np_rser a b vss
XR1 a b vss rppd w=2u l=7.445u
XR2 a b vss rppd w=2u l=7.445u
.ends np_rser
