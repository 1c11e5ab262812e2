# The mirror's headroom bench as signoff runs it
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[library]
cells = ["sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1"]
layout = "build/sg13g2/gds/{cell}.gds"
schematic = "build/sg13g2/spice/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "headroom"
command = "python3 benches/headroom.py tests/cases/headroom_mirror.toml"
cell = "sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1"

[[spec]]
name = "cascode_headroom"
figure = "headroom.headroom_M4_mv"
min = 0
unit = "mV"
about = "drain-source voltage above saturation of the output cascode"

[[spec]]
name = "mirror_headroom"
figure = "headroom.headroom_M2_mv"
min = 0
unit = "mV"
about = "drain-source voltage above saturation of the output mirror device"
