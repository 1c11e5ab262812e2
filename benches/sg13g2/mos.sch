v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drain current of the drawn 10-finger nmos against the kit device of the same size} -60 -160 0 0 0.4 0.4 {}
C {sg13g2_nmos_w5_l0p13_f10.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=g}
C {lab_pin.sym} 60 0 2 0 {name=l2 lab=drawn}
C {lab_pin.sym} 60 20 2 0 {name=l3 lab=0}
C {lab_pin.sym} 60 40 2 0 {name=l4 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MREF l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=g}
C {lab_pin.sym} 320 -30 2 0 {name=l6 lab=kit}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=0}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=0}
C {vsource.sym} -200 0 0 0 {name=VG value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=g}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=0}
C {vsource.sym} 500 0 0 0 {name=VDRAWN value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=drawn}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=0}
C {vsource.sym} 600 0 0 0 {name=VKIT value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=kit}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=0}
C {devices/code_shown.sym} -200 120 0 0 {name=control only_toplevel=false value=".control
op
let drawn_ua = -1e6*i(vdrawn)
let kit_ua = -1e6*i(vkit)
let current_drift_pct = 100*abs(drawn_ua-kit_ua)/kit_ua
print drawn_ua
print kit_ua
print current_drift_pct
.endc"}
