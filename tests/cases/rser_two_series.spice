* np_rser test case, two rppd in series
.subckt np_rser a b vss
XR1 a n1 vss rppd w=2u l=7.445u
XR2 n1 b vss rppd w=2u l=7.445u
.ends np_rser
