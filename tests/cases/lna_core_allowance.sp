LNA core with MP and the layout allowance, ideal bias, for the hand analysis check
.lib {models}/cornerMOSlv.lib mos_tt
VDD vdd 0 {vdd}
VS src 0 dc 0 ac 1
RS src port 50 dtemp={dtemp}
CBLOCK port in 1
RB in 0 {rb}
CPAD in 0 {pads}
XM1 d vb1 in 0 sg13_lv_nmos w={w1}u l=0.13u ng={f1}
VB1 vb1 0 {vb1}
R1 vdd d {r1}
CND d 0 {node_d}
C2 in g2plate {c2}
CBOT2 g2plate 0 {plate_c2}
CW2 g2plate 0 {wiring_m2}
RW2 g2plate g2 {ohms_m2}
RG2 g2plate vb2 {rg}
VB2 vb2 0 {vb2}
XM2 sum g2 0 0 sg13_lv_nmos w={w2}u l=0.13u ng={f2}
CP in gpplate {cp}
CBOTP gpplate 0 {plate_cp}
CWP gpplate 0 {wiring_mp}
RWP gpplate gp {ohms_mp}
RGP gpplate vbp {rg}
VBP vbp 0 {vbp}
XMP sum gp vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fp}
C3 d g3plate {c3}
CBOT3 d 0 {plate_c3}
CN3 g3plate 0 {node_g3}
CW3 g3plate 0 {wiring_m3}
RW3 g3plate g3 {ohms_m3}
RG3 g3plate vb3 {rg3}
VB3 vb3 0 {vb3}
XM3 sum g3 0 0 sg13_lv_nmos w={w3}u l=0.13u ng={f3}
CNS sum 0 {node_sum}
XM4 out vb4 sum 0 sg13_lv_nmos w={w4}u l=0.13u ng={f4}
VB4 vb4 0 {vb4}
R2 vdd out {r2}
CL out 0 {load}
CNO out 0 {node_out}
.temp 27
.control
op
print -i(vdd)
ac lin 3 1e9 2.4e9 3
let gain = abs(v(out)/v(in))
let s11 = abs(2*v(in)/v(src) - 1)
print gain[0] gain[2] s11[2]
noise v(out) vs lin 1 1e9 1e9 1
setplot noise1
let nf = inoise_spectrum^2/(4*1.380649e-23*290*50)
let mp_share = (onoise_n.xmp.nsg13_lv_pmos/onoise_rs)^2
let wiring_share = (onoise_rw2^2 + onoise_rwp^2 + onoise_rw3^2)/onoise_rs^2
print nf mp_share wiring_share
.endc
.end
