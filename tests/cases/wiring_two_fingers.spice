* two fingers with hand-picked wiring
.subckt pair D G S B
X0 d1 G s1 B sg13_lv_nmos w=1u l=0.13u
X1 s2 G d1 B sg13_lv_nmos w=1u l=0.13u
R0 S s1 1.0
R1 s1 s2 2.0
R2 D d1 3.0
R3 B b1 1k
C0 d1 s1 1f
.ends pair
