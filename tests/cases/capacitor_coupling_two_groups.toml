# Tile list with a capacitor array without dummies that asks for two groups

[[capacitor]]
w = 25.75
l = 25.75
units = [[2, 2]]
dummies = "none"
side = "right"
