# Tile list with capacitor arrays, unequal groups in both orders

[[capacitor]]
w = 5.0
l = {sg13g2 = 5.0, sky130a = 4.0}
units = [[1, 4], [4, 1]]
dummy_tie = ["substrate", "bot"]
