# Tile list whose width has a value for no kit on this machine

[[mos]]
kind = "nmos"
w = {nokit = 1.0}
l = 0.13
fingers = 1
