# Tile list whose length table has no sg13g2 value

[lengths]
min = {nokit = 0.15}

[[mos]]
kind = "nmos"
w = 1.0
l = "min"
fingers = 1
