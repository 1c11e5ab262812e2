* peer_case_nmos_f3, three fingers in the form signoff extract writes
.subckt peer_case_nmos_f3 D G S B
X0 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 B D 2.4022e-16
.ends peer_case_nmos_f3
