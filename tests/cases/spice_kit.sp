* kit device with the kit's warnings and a figure named after errors
.lib cornerMOSlv.lib mos_tt
.subckt twice a b
R1 a b 1k
.ends twice
.subckt twice a b
R1 a b 2k
.ends twice
XD d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XR d 0 twice
VG g 0 0.6
VD d 0 0.6
.control
op
let error_count = 0
let ratio_error_pct = 1.5
print error_count ratio_error_pct
print @n.xd.nsg13_lv_nmos[gm]
.endc
.end
