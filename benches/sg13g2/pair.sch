v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Systematic offset of the common-centroid nmos pair, balanced by a search on the second gate} -60 -160 0 0 0.4 0.4 {}
C {sg13g2_pair_nmos_w2_l0p5_f8_cc_d1.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=g1}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=g2}
C {lab_pin.sym} 60 0 2 0 {name=l3 lab=d1}
C {lab_pin.sym} 60 20 2 0 {name=l4 lab=d2}
C {lab_pin.sym} 60 40 2 0 {name=l5 lab=s}
C {lab_pin.sym} 60 60 2 0 {name=l6 lab=0}
C {res.sym} 300 0 0 0 {name=RL1 value=3k m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=load1}
C {res.sym} 400 0 0 0 {name=RL2 value=3k m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=load2}
C {vsource.sym} 300 150 0 0 {name=VM1 value=0 savecurrent=false}
C {lab_pin.sym} 300 120 0 0 {name=l11 lab=load1}
C {lab_pin.sym} 300 180 0 0 {name=l12 lab=d1}
C {vsource.sym} 400 150 0 0 {name=VM2 value=0 savecurrent=false}
C {lab_pin.sym} 400 120 0 0 {name=l13 lab=load2}
C {lab_pin.sym} 400 180 0 0 {name=l14 lab=d2}
C {vsource.sym} 500 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 30 0 0 {name=l16 lab=0}
C {vsource.sym} 600 0 0 0 {name=VG1 value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=g1}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=0}
C {vsource.sym} 700 0 0 0 {name=VG2 value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 700 -30 0 0 {name=l19 lab=common}
C {lab_pin.sym} 700 30 0 0 {name=l20 lab=0}
C {vsource.sym} 700 150 0 0 {name=VOS value=0 savecurrent=false}
C {lab_pin.sym} 700 120 0 0 {name=l21 lab=g2}
C {lab_pin.sym} 700 180 0 0 {name=l22 lab=common}
C {isource.sym} 800 0 0 0 {name=ITAIL value=200u}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=s}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=0}
C {devices/code_shown.sym} -200 250 0 0 {name=control only_toplevel=false value=".control
* Measure the imbalance and its slope against the second gate
op
let imbalance = i(vm1) - i(vm2)
set first = \\"$&imbalance\\"
alter vos dc = 1m
op
let slope = (i(vm1) - i(vm2) - $first) / 1e-3
set slope = \\"$&slope\\"
let offset = 1e-3 - (i(vm1) - i(vm2)) / $slope
set offset = \\"$&offset\\"

* Refine the second gate a fixed number of times along that slope
repeat 4
  alter vos dc = $offset
  op
  let offset = $offset - (i(vm1) - i(vm2)) / $slope
  set offset = \\"$&offset\\"
end

alter vos dc = $offset
op
let residual_na = 1e9*abs(i(vm1) - i(vm2))
let offset_uv = 1e6*abs($offset)
print residual_na
print offset_uv
.endc"}
