* np_swpair with wiring capacitance on ph, for the hand current test
.subckt np_swpair com cap out ph vss
XMser com ph cap vss sg13_lv_nmos w=3u l=0.13u ng=1
XMrd cap ph out vss sg13_lv_nmos w=1u l=0.13u ng=1
Cw0 ph vss 0.5f
.ends np_swpair
