small-signal parameters of the kit nmos at the mos bench's bias
XREF d g 0 0 sg13_lv_nmos w=50u l=0.13u ng=10
VG g 0 0.6
VD d 0 0.6
.temp 27
.control
op
print -i(vd)
print @n.xref.nsg13_lv_nmos[gm]
print @n.xref.nsg13_lv_nmos[gmb]
print @n.xref.nsg13_lv_nmos[gds]
.endc
.end
