small-signal parameters of two kit devices in the pair bench with ideal wiring
XM1 d1 g1 s 0 sg13_lv_nmos w={width} l={length} ng={gates}
XM2 d2 g2 s 0 sg13_lv_nmos w={width} l={length} ng={gates}
RL1 vdd load1 3k
RL2 vdd load2 3k
VM1 load1 d1 0
VM2 load2 d2 0
VDD vdd 0 {vdd}
VG1 g1 0 {vdd/2}
VG2 g2 0 {vdd/2}
ITAIL s 0 200u
.option seed=1
.control
op
print i(vm1)
print i(vm2)
print @n.xm1.nsg13_lv_nmos[gm]
print @n.xm1.nsg13_lv_nmos[gmb]
print @n.xm1.nsg13_lv_nmos[gds]
.endc
.end
