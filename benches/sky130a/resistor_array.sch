v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratio error of the resistor array, one unit against two in series, both low ends at half supply, each group forced with a current that gives both the same voltage} -60 -160 0 0 0.4 0.4 {}
C {sky130a_res_w1p41_l5_u1x2_s_cc_d1.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=a1}
C {lab_pin.sym} 60 20 2 0 {name=l2 lab=cm}
C {lab_pin.sym} 60 40 2 0 {name=l3 lab=a2}
C {lab_pin.sym} 60 60 2 0 {name=l4 lab=cm}
C {lab_pin.sym} 60 80 2 0 {name=l5 lab=0}
C {isource.sym} 300 0 0 0 {name=IONE value=10u}
C {lab_pin.sym} 300 -30 0 0 {name=l6 lab=cm}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=a1}
C {isource.sym} 400 0 0 0 {name=ITWO value=5u}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=cm}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=a2}
C {vsource.sym} 500 0 0 0 {name=VCM value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l10 lab=cm}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=0}
C {devices/code_shown.sym} -200 250 0 0 {name=control only_toplevel=false value=".control
* Take each group's resistance from its voltage
op
let r_one_ohm = (v(a1) - v(cm))/10e-6
let r_two_ohm = (v(a2) - v(cm))/5e-6
let ratio_error_pct = 100*abs(r_two_ohm/(2*r_one_ohm) - 1)
print r_one_ohm r_two_ohm
print ratio_error_pct
.endc"}
