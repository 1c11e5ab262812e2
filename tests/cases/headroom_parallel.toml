# Two nmos in parallel, one of them turned round
cell = "headroom_parallel"
ports = ["D", "G", "S", "B"]

sources = [
    {port = "D", volts = 0.6},
    {port = "G", volts = 0.7},
    {port = "S", volts = 0},
    {port = "B", volts = 0},
]

devices = [
    {name = "M1", drain = "D", gate = "G", source = "S"},
]
