* pair with hand-picked wiring, the first device worse
.subckt pair D1 D2 G1 G2 S B
X1 d1 g1 s1 B sg13_lv_nmos w=1u l=0.5u
X2 s2 g1 d1 B sg13_lv_nmos w=1u l=0.5u
X3 s3 g2 d2 B sg13_lv_nmos w=1u l=0.5u
X4 d2 g2 s3 B sg13_lv_nmos w=1u l=0.5u
X5 s0 B s1 B sg13_lv_nmos w=1u l=0.5u
RS0 S n 0.5
RS1 n s1 2.0
RS2 S s2 4.0
RS3 n s3 1.0
RS4 n s0 3.0
RD1 D1 d1 2.0
RD2 D2 d2 1.0
RG1 G1 g1 10
RG2 G2 g2 10
C1 d1 s1 1f
.ends pair
