* kit device under a model name that the kit lacks
.lib cornerMOSlv.lib mos_tt
XD d g 0 0 sg13_lv_nmoz w=1u l=0.13u ng=1
VG g 0 0.6
VD d 0 0.6
.control
op
print i(vd)
.endc
.end
