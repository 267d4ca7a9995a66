* tests/test_elements.py: np_capunit as novtile writes it into build/np4
.subckt np_capunit top bot
XC1 top bot cap_cmim w=25.8u l=25.8u
.ends np_capunit
