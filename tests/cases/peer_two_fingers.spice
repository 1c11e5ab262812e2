* peer_case_nmos_f2, two fingers in the form signoff extract writes
.subckt peer_case_nmos_f2 D G S B
X0 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S__label1xt0 G D__label0xt1 B sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Rw0 D D__label0xt1 0.5
Rw1 S S__label1xt0 0.5
Cw0 B D 2.4022e-16
Cw1 D S 6.626e-16
.ends peer_case_nmos_f2
