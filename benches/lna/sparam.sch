v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S-parameters of the LNA with its buffer between 50 ohm ports, the supply current, and the voltage gain at the LNA pins with only the input driven. The DC blocks stand for the off-chip ones at both ports, and CPAD for the input pad with its ESD protection.} -60 -220 0 0 0.4 0.4 {}
C {lna.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=in}
C {lab_pin.sym} 60 20 2 0 {name=l2 lab=out}
C {lab_pin.sym} 60 40 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 60 60 2 0 {name=l4 lab=0}
C {lna_buffer.sym} 300 0 0 0 {name=XBUF}
C {lab_pin.sym} 360 0 2 0 {name=l5 lab=out}
C {lab_pin.sym} 360 20 2 0 {name=l6 lab=buffered}
C {lab_pin.sym} 360 40 2 0 {name=l7 lab=vddb}
C {lab_pin.sym} 360 60 2 0 {name=l8 lab=0}
C {vsource.sym} 600 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=0}
C {vsource.sym} 700 0 0 0 {name=VDDB value="'vdd'" savecurrent=false}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=vddb}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=0}
C {vsource.sym} 0 250 0 0 {name=VP1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=l13 lab=port1}
C {lab_pin.sym} 0 280 0 0 {name=l14 lab=0}
C {capa.sym} 100 250 0 0 {name=CIN value=1u}
C {lab_pin.sym} 100 220 0 0 {name=l15 lab=port1}
C {lab_pin.sym} 100 280 0 0 {name=l16 lab=in}
C {vsource.sym} 300 250 0 0 {name=VP2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
C {lab_pin.sym} 300 220 0 0 {name=l17 lab=port2}
C {lab_pin.sym} 300 280 0 0 {name=l18 lab=0}
C {capa.sym} 400 250 0 0 {name=COUT value=1u}
C {lab_pin.sym} 400 220 0 0 {name=l19 lab=port2}
C {lab_pin.sym} 400 280 0 0 {name=l20 lab=buffered}
C {capa.sym} 500 250 0 0 {name=CPAD value=100f}
C {lab_pin.sym} 500 220 0 0 {name=lpad1 lab=in}
C {lab_pin.sym} 500 280 0 0 {name=lpad2 lab=0}
C {devices/code_shown.sym} -60 300 0 0 {name=solver only_toplevel=false value="* Solve with KLU, which runs the extracted netlists faster; the noise benches keep the default, which KLU does not serve
.option klu"}
C {devices/code_shown.sym} -60 400 0 0 {name=control only_toplevel=false value=".control
* Take the supply current of the LNA alone
op
let idd_ma = -1000*i(vdd)
print idd_ma

* Write the two-port between the 50 ohm ports
* Step 10 MHz, so that the band edges of every figure are points of the sweep
sp lin 1000 10meg 10g
let Rbase = 50
wrs2p lna.s2p

* Drive only the input for the voltage gain at the LNA pins
alter vp2 acmag=0
ac lin 211 300meg 2.4g
let av_db = db(v(out)/v(in))
let buffer_db = db(v(port2)/v(out))
let av_min_db = vecmin(av_db)
let buffer_gain_min_db = vecmin(buffer_db)
print av_min_db buffer_gain_min_db
.endc"}
