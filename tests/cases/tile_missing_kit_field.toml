# Tile list whose width has no sg13g2 value

[[mos]]
kind = "nmos"
w = {nokit = 1.0}
l = 0.13
fingers = 1
