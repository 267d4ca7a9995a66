* tests/test_corners.py: np_swpair with its ports in another order than the decks connect
.subckt np_swpair ph com cap out vss
XMser com ph cap vss sg13_lv_nmos w=3u l=0.13u ng=1
XMrd cap ph out vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends np_swpair
