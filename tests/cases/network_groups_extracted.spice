* network_groups, in the form signoff extract writes
.subckt network_groups A1 B1 A2 B2 B
X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u postsim=1
X1 x1__a_1200_0t1 B1__label1xt0 B__label4xt1 rppd l=5u w=1u postsim=1
X2 A2__label2xt0 B2__label3xt0 B__label4xt2 rppd l=5u w=1u postsim=1
X3 A2__label2xt1 B2__label3xt1 B__label4xt3 rppd l=5u w=1u postsim=1
Rw0 A1 A1__label0xt0 5.0
Rw1 x1__a_1200_0t0 x1__a_1200_0t1 10.0
Rw2 B1 B1__label1xt0 5.0
Rw3 A2 A2__label2xn0 0.5
Rw4 A2__label2xn0 A2__label2xt0 5.0
Rw5 A2__label2xn0 A2__label2xt1 5.0
Rw6 B2 B2__label3xn0 0.5
Rw7 B2__label3xn0 B2__label3xt0 5.0
Rw8 B2__label3xn0 B2__label3xt1 5.0
Rw9 B B__label4xn0 0.6
Rw10 B__label4xn0 B__label4xt0 40.6
Rw11 B__label4xn0 B__label4xt1 40.6
Rw12 B__label4xn0 B__label4xt2 40.6
Rw13 B__label4xn0 B__label4xt3 40.6
Cw0 B x1__a_1200_0t0 8.8e-16
Cw1 B a_1300_400# 8.8e-16
Cw2 A1__label0xt0 B1__label1xt0 2.1e-17
.ends network_groups
