* network_sky130, in the form signoff extract writes
.subckt network_sky130 A1 B1 B
X0 A1__label0xt0 x1__a_0_4000t0 B__label2xt0 sky130_fd_pr__res_xhigh_po_0p35 l=5
X1 x1__a_0_4000t1 B1__label1xt0 B__label2xt1 sky130_fd_pr__res_xhigh_po_0p35 l=5
Rw0 A1 A1__label0xt0 56.7
Rw1 x1__a_0_4000t0 x1__a_0_4000t1 17.2
Rw2 x1__a_0_4000t1 x1__a_0_4000n0 56.7
Rw3 B1 B1__label1xt0 17.2
Rw4 B B__label2xt0 162.8
Rw5 B B__label2xt1 162.8
Cw0 B x1__a_0_4000t0 2.1e-16
.ends network_sky130
