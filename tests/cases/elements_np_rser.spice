* tests/test_elements.py: np_rser as novtile writes it into build/np4
.subckt np_rser a b vss
XR1 a b vss rppd w=2u l=7.47u
.ends np_rser
