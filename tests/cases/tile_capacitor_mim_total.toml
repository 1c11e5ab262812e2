# Tile list with one SG13G2 capacitor array whose MIM, dummies included, passes MIM.gR

[[capacitor]]
w = 50.0
l = 50.0
units = [[16, 16]]
