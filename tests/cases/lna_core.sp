LNA core of the first sizing with ideal bias, for the hand analysis check
.lib {models}/cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
VS src 0 dc 0 ac 1
RS src port 50 dtemp={dtemp}
CBLOCK port in 1
RB in 0 {rb}
CPAD in 0 100f
XM1 d vb1 in 0 sg13_lv_nmos w={w1}u l=0.13u ng={f1}
VB1 vb1 0 {vb1}
R1 vdd d {r1}
C2 in g2 10p
RG2 g2 vb2 10k
VB2 vb2 0 {vb2}
XM2 sum g2 0 0 sg13_lv_nmos w={w2}u l=0.13u ng={f2}
C3 d g3 2p
RG3 g3 vb3 10k
VB3 vb3 0 {vb3}
XM3 sum g3 0 0 sg13_lv_nmos w={w3}u l=0.13u ng={f3}
XM4 out vb4 sum 0 sg13_lv_nmos w={w4}u l=0.13u ng={f4}
VB4 vb4 0 {vb4}
R2 vdd out {r2}
CL out 0 50f
.temp 27
.control
op
print -i(vdd)
ac lin 3 1e9 2.4e9 3
let gain = abs(v(out)/v(in))
let s11 = abs(2*v(in)/v(src) - 1)
print gain[0] gain[2] s11[2]
noise v(out) vs lin 1 1e9 1e9
setplot noise1
let nf = inoise_spectrum^2/(4*1.380649e-23*290*50)
print nf
.endc
.end
