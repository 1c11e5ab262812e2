v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratio error of the capacitor array, one unit against four, each group driven in turn by a small AC voltage at half supply with every other net at AC ground} -60 -160 0 0 0.4 0.4 {}
C {sg13g2_cap_w15_l15_u1x4.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=top1}
C {lab_pin.sym} 60 20 2 0 {name=l2 lab=0}
C {lab_pin.sym} 60 40 2 0 {name=l3 lab=top2}
C {lab_pin.sym} 60 60 2 0 {name=l4 lab=0}
C {lab_pin.sym} 60 80 2 0 {name=l5 lab=0}
C {vsource.sym} 300 0 0 0 {name=VONE value="dc 'vdd/2' ac 1" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l6 lab=top1}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=0}
C {vsource.sym} 400 0 0 0 {name=VTWO value="dc 'vdd/2' ac 0" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=top2}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=0}
C {devices/code_shown.sym} -200 250 0 0 {name=control only_toplevel=false value=".control
* Take the one-unit group's capacitance from its current at 1 MHz
ac lin 1 1meg 1meg
let c_one_ff = 1e15*abs(i(vone))/(2*pi*1e6)
print c_one_ff
set c_one = \\"$&c_one_ff\\"

* Drive the four-unit group alone
alter @vone[acmag] = 0
alter @vtwo[acmag] = 1
ac lin 1 1meg 1meg
let c_two_ff = 1e15*abs(i(vtwo))/(2*pi*1e6)
print c_two_ff
let ratio_error_pct = 100*abs(c_two_ff/(4*$c_one) - 1)
print ratio_error_pct
.endc"}
