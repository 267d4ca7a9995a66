* tests/test_elements.py: np_swpair as novtile writes it into build/np4
.subckt np_swpair com cap out ph vss
XMser com ph cap vss sg13_lv_nmos w=3u l=0.13u ng=1
XMrd cap ph out vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends np_swpair
