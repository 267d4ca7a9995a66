* np_rser test case, twice the length needed for 1 kohm
.subckt np_rser a b vss
XR1 a b vss rppd w=2u l=14.89u
.ends np_rser
