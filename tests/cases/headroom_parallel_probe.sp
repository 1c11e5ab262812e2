Operating point of each of the two parallel nmos at the headroom bench's bias
XDUT d g 0 0 headroom_parallel
VD d 0 0.6
VG g 0 0.7
.control
op
print @n.xdut.xa.nsg13_lv_nmos[vds]
print @n.xdut.xa.nsg13_lv_nmos[vdss]
print @n.xdut.xb.nsg13_lv_nmos[vds]
print @n.xdut.xb.nsg13_lv_nmos[vdss]
print @n.xdut.xa.nsg13_lv_nmos[ids]
print @n.xdut.xb.nsg13_lv_nmos[ids]
.endc
.end
