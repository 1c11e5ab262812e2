# Tile list whose length table has a value for no kit on this machine

[lengths]
min = {nokit = 0.15}

[[mos]]
kind = "nmos"
w = 1.0
l = "min"
fingers = 1
