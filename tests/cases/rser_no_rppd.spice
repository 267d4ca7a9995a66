* np_rser test case, rhigh instead of rppd
.subckt np_rser a b vss
XR1 a b vss rhigh w=2u l=1.5u
.ends np_rser
