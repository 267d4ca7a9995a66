* np_rser test case, garbled length
.subckt np_rser a b vss
XR1 a b vss rppd w=2u l=7.4q5u
.ends np_rser
