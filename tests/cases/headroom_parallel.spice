* headroom_parallel, in the form signoff extract writes
.subckt headroom_parallel D G S B
XA D__label0xt0 G S__label2xt0 B sg13_lv_nmos w=2u l=0.13u pre_layout=0
XB S__a_10_20t0 G__label1xt0 D B sg13_lv_nmos w=2u l=1u pre_layout=0
Rw0 D D__label0xt0 5.0
Rw1 S S__label2xt0 5.0
Rw2 S__a_10_20t0 S__label2xt0 3.0
Rw3 G G__label1xt0 2.0
.ends headroom_parallel
