# tests/test_corners.py: tt at 1.1 V, which no bench deck runs
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.1
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"
