v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the LNA's reference from its zero-current state at full supply, the input open at DC as behind its DC block. The reference's nodes are held dead for the initial point and let go at the start of the transient.} -60 -220 0 0 0.4 0.4 {}
C {lna.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=in}
C {lab_pin.sym} 60 20 2 0 {name=l2 lab=out}
C {lab_pin.sym} 60 40 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 60 60 2 0 {name=l4 lab=0}
C {vsource.sym} 600 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=0}
C {devices/code_shown.sym} -60 400 0 0 {name=dead only_toplevel=false value="* Hold the reference's gates in the zero-current state for the initial point
.ic v(xdut.pb)='vdd' v(xdut.a)=0 v(xdut.br)=0
* Solve with KLU, about three times faster than the default solver on the extracted netlists
.option klu"}
C {devices/code_shown.sym} -60 500 0 0 {name=control only_toplevel=false value=".control
* Take the supply current of the operating point
op
let idd_op_ma = -1000*i(vdd)
print idd_op_ma
set idd_op = "$&idd_op_ma"

* Let the reference go and average the supply current once it has settled
tran 1n 4u
meas tran idd_settled avg i(vdd) from=3.8u to=4u
let startup_ratio = -1000*idd_settled/$idd_op
print startup_ratio
.endc"}
