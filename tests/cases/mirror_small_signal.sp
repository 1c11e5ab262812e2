small-signal parameters of the kit nmos mirror at the mirror bench's bias
.param vdd=1.2
XM1 x1 in 0 0 sg13_lv_nmos w=4u l=1u ng=2
XM2 x2 in 0 0 sg13_lv_nmos w=16u l=1u ng=8
XM3 in casc x1 0 sg13_lv_nmos w=4u l=0.5u ng=2
XM4 out casc x2 0 sg13_lv_nmos w=16u l=0.5u ng=8
IREF vdd in 20u
VOUT out 0 'vdd/2'
ECASC casc lift in 0 1
VLIFT lift 0 0.3
VDD vdd 0 'vdd'
.temp 27
.control
op
print -i(vout)
print @n.xm2.nsg13_lv_nmos[gds]
print @n.xm2.nsg13_lv_nmos[vds]
print @n.xm2.nsg13_lv_nmos[vdss]
print @n.xm4.nsg13_lv_nmos[gm]
print @n.xm4.nsg13_lv_nmos[gmb]
print @n.xm4.nsg13_lv_nmos[gds]
print @n.xm4.nsg13_lv_nmos[vds]
print @n.xm4.nsg13_lv_nmos[vdss]
alter @vout[acmag] = 1
ac lin 1 1 1
let rout_ohm = 1/mag(i(vout))
print rout_ohm
.endc
.end
