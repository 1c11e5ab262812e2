# Cascoded nmos mirror at the mirror bench's bias
cell = "sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1"
ports = ["IN", "OUT", "CASC", "S", "B"]

sources = [
    {port = "IN", amps = 20e-6},
    {port = "OUT", volts = "vdd/2"},
    {port = "CASC", volts = 0.3, against = "IN"},
    {port = "S", volts = 0},
    {port = "B", volts = 0},
]

devices = [
    {name = "M4", drain = "OUT", gate = "CASC", source = "X2"},
    {name = "M2", drain = "X2", gate = "IN", source = "S"},
]
