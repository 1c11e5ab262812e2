# Tile list that gives the units of a capacitor without the outer list, so that each count becomes a parameter set

[[capacitor]]
w = 5.0
l = 5.0
units = [1, 4]
