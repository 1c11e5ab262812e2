v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratio error and output resistance of the 1:4 cascoded nmos mirror, output at half supply, cascode gate 0.3 V above the input} -60 -160 0 0 0.4 0.4 {}
C {sky130a_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=in}
C {lab_pin.sym} 60 20 2 0 {name=l2 lab=out}
C {lab_pin.sym} 60 40 2 0 {name=l3 lab=casc}
C {lab_pin.sym} 60 60 2 0 {name=l4 lab=0}
C {lab_pin.sym} 60 80 2 0 {name=l5 lab=0}
C {isource.sym} 300 0 0 0 {name=IREF value=20u}
C {lab_pin.sym} 300 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=in}
C {vsource.sym} 400 0 0 0 {name=VOUT value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=out}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=0}
C {vcvs.sym} 500 0 0 0 {name=ECASC value=1}
C {lab_pin.sym} 500 -30 0 0 {name=l10 lab=casc}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=lift}
C {lab_pin.sym} 460 -20 0 0 {name=l14 lab=in}
C {lab_pin.sym} 460 20 0 0 {name=l15 lab=0}
C {vsource.sym} 500 150 0 0 {name=VLIFT value=0.3 savecurrent=false}
C {lab_pin.sym} 500 120 0 0 {name=l16 lab=lift}
C {lab_pin.sym} 500 180 0 0 {name=l17 lab=0}
C {vsource.sym} 600 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -200 250 0 0 {name=control only_toplevel=false value=".control
* Measure the output current at half supply
op
let iout = -i(vout)
let ratio_error_pct = 100*abs(iout/(4*20e-6) - 1)
print ratio_error_pct
set iout = \\"$&iout\\"
set vout = \\"$&v(out)\\"

* Step the output by 10 mV for its resistance
let vstep = $vout + 10e-3
alter vout dc = $&vstep
op
let rout_mohm = 1e-6*10e-3/(-i(vout) - $iout)
print rout_mohm
.endc"}
