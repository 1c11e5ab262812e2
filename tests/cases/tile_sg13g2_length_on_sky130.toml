# Tile list that gives sky130a the SG13G2 minimum length

[lengths]
min = {sg13g2 = 0.13, sky130a = 0.13}

[[mos]]
kind = "nmos"
w = 1.0
l = "min"
fingers = 1
