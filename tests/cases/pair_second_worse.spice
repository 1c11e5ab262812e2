* pair with hand-picked wiring, the second device worse
.subckt pair D1 D2 G1 G2 S B
X1 d1 g1 s1 B sg13_lv_nmos w=1u l=0.5u
X2 d1 g1 s2 B sg13_lv_nmos w=1u l=0.5u
X3 s2 g2 d2a B sg13_lv_nmos
+ w=1u l=0.5u
X4 d2b g2 s3 B sg13_lv_nmos w=1u l=0.5u
X5 s3 B s3 B sg13_lv_nmos w=1u l=0.5u
RS1 S s1 1.0
RS2 S s2 1.0
RS3 s2 s3 2.0
RD1 D1 d1 1.0
RD2 D2 d2a 2.0
RD3 D2 d2b 4.0
RG1 G1 g1 10
RG2 G2 g2 10
.ends pair
