* lna as Magic extracts it, cut down to the budgeted nets, with every wiring resistor a Metal2 strap of whole squares
* at 0.088 ohm per square; every item within the budgets of the [allowance] table
.subckt lna IN OUT VDD VSS
* M2, the second finger with drain and source swapped
X0 sum__a_20_40t0 g2__a_10_20t2 VSS__label3xt0 VSS__label3xt1 sg13_lv_nmos ad=0.9025p pd=5.13u as=0.9025p ps=5.13u w=4.75u l=0.13u pre_layout=0
X1 VSS__label3xt2 g2__a_10_20t3 sum__a_20_40t1 VSS__label3xt3 sg13_lv_nmos ad=0.9025p pd=5.13u as=0.9025p ps=5.13u w=4.75u l=0.13u pre_layout=0
* MP
X2 sum__a_20_40t2 gp__a_30_20t1 VDD__label2xt0 VDD__label2xt1 sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X3 VDD__label2xt2 gp__a_30_20t2 sum__a_20_40t3 VDD__label2xt3 sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
* M3
X4 sum__a_20_40t4 g3__a_50_20t1 VSS__label3xt4 VSS__label3xt5 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 VSS__label3xt6 g3__a_50_20t2 sum__a_20_40t4 VSS__label3xt7 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
* M4 and M1
X6 OUT__label1xt0 vb4 sum__a_20_40t5 VSS__label3xt8 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X7 d__a_60_20t1 vb1 IN__label0xt0 VSS__label3xt9 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
* C2 in two units, CP, C3 and a dummy MIM on VSS
X8 IN__label0xt1 g2__a_10_20t0 cap_cmim l=25.75u w=25.75u
X9 IN__label0xt2 g2__a_10_20t1 cap_cmim l=25.75u w=25.75u
X10 IN__label0xt3 gp__a_30_20t0 cap_cmim l=25.75u w=25.75u
X11 g3__a_50_20t0 d__a_60_20t0 cap_cmim l=31.05u w=31.05u
X12 VSS__label3xt10 VSS__label3xt11 cap_cmim l=25.75u w=25.75u
* RG2, RGP, RG3, R1 and R2
X13 vb2 g2__a_10_20t4 VSS__label3xt12 rppd l=58.8u w=0.5u postsim=1
X14 vbp gp__a_30_20t3 VSS__label3xt13 rppd l=58.8u w=0.5u postsim=1
X15 vb3 g3__a_50_20t3 VSS__label3xt14 rppd l=58.8u w=0.5u postsim=1
X16 VDD__label2xt4 d VSS__label3xt15 rppd l=5.515u w=4u postsim=1
X17 VDD__label2xt5 OUT VSS__label3xt16 rppd l=12.44u w=10u postsim=1
* Wiring of IN, sum, d, OUT, VDD and VSS
Rw0 IN IN__label0xt0 1.1
Rw1 IN IN__label0xt1 1.1
Rw2 IN IN__label0xt2 1.1
Rw3 IN IN__label0xt3 1.1
Rw4 sum sum__a_20_40t0 0.44
Rw5 sum sum__a_20_40t1 0.44
Rw6 sum sum__a_20_40t2 0.44
Rw7 sum sum__a_20_40t3 0.44
Rw8 sum sum__a_20_40t4 0.44
Rw9 sum sum__a_20_40t5 0.44
Rw10 d d__a_60_20t0 0.88
Rw11 d d__a_60_20t1 0.88
Rw12 OUT OUT__label1xt0 0.88
Rw13 VDD VDD__label2xt0 0.22
Rw14 VDD VDD__label2xt2 0.22
Rw15 VSS VSS__label3xt0 0.22
Rw16 VSS VSS__label3xt2 0.22
* g2: 10 squares from each C2 unit, a 20-square strap, 10 squares to each finger, 30 squares in all
Rw20 g2__a_10_20t0 g2__a_10_20n0 0.88
Rw21 g2__a_10_20t1 g2__a_10_20n0 0.88
Rw22 g2__a_10_20n0 g2__a_10_20n1 1.76
Rw23 g2__a_10_20n1 g2__a_10_20t2 0.88
Rw24 g2__a_10_20n1 g2__a_10_20t3 0.88
Rw25 g2__a_10_20n0 g2__a_10_20t4 0.44
* gp: 25 squares from CP to each finger, 12.5 squares in all
Rw30 gp__a_30_20t0 gp__a_30_20t1 2.2
Rw31 gp__a_30_20t0 gp__a_30_20t2 2.2
Rw32 gp__a_30_20t0 gp__a_30_20t3 0.44
* g3: a 50-square strap from C3, then 25 squares to each finger, 62.5 squares in all
Rw40 g3__a_50_20t0 g3__a_50_20n0 4.4
Rw41 g3__a_50_20n0 g3__a_50_20t1 2.2
Rw42 g3__a_50_20n0 g3__a_50_20t2 2.2
Rw43 g3__a_50_20t0 g3__a_50_20t3 0.44
Rfloat0 net_40_2_80_18 0 1e15
* Capacitance to VSS, on VSS itself and on its pieces
Cw0 IN__label0xt1 VSS 3e-14
Cw1 VSS d__a_60_20t0 3e-14
Cw2 d__a_60_20t1 VSS__label3xt9 1.5e-14
Cw3 VSS g3__a_50_20t0 2e-14
Cw4 VSS sum__a_20_40t0 1e-14
Cw5 sum__a_20_40t4 VSS__label3xt4 1.5e-14
Cw6 OUT__label1xt0 VSS 1.2e-14
Cw7 VSS g2__a_10_20t0 2e-14
Cw8 VSS g2__a_10_20t1 2e-14
Cw9 VSS gp__a_30_20t0 1.5e-14
Cw10 VDD__label2xt0 VSS 4e-14
Cw11 net_40_2_80_18 VSS 1e-15
* Coupling between nets
Cw20 IN__label0xt1 g2__a_10_20t0 5e-15
Cw21 gp__a_30_20t0 sum__a_20_40t2 2e-15
Cw22 d__a_60_20t0 g3__a_50_20t0 1e-15
Cw23 OUT__label1xt0 sum__a_20_40t5 3e-15
Cw24 g2__a_10_20n1 net_40_2_80_18 5e-16
.ends lna
.end
