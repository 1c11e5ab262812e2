Operating point of the mirror's schematic devices at the headroom bench's bias
XDUT in out casc 0 0 sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1
IREF 0 in 20u
VOUT out 0 'vdd/2'
VCASC casc in 0.3
.control
op
print @n.xdut.xm4.nsg13_lv_nmos[vds]
print @n.xdut.xm4.nsg13_lv_nmos[vdss]
print @n.xdut.xm4.nsg13_lv_nmos[ids]
print @n.xdut.xm2.nsg13_lv_nmos[vds]
print @n.xdut.xm2.nsg13_lv_nmos[vdss]
.endc
.end
