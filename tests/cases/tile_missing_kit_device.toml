# Tile list whose ring device has a length for no kit on this machine

[[ring]]
kind = "substrate"
width = 0.5
inner_width = 4.0
inner_height = 5.0
device = {w = 1.0, l = {nokit = 0.15}, fingers = 1}
