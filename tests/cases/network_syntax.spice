* network_syntax, the forms of card the reader takes
.SUBCKT network_syntax A1 B1
+ B
* the first unit in capitals, the second over three lines
XR1 A1 MID B RPPD W = 1U L = 5U B=0 ; a trailing comment
XR2 mid
* a comment between a card and its continuation
+ B1 B rppd w=1e-6
+ l=5e-6 m=1
R1 a1 B1 1MEG
XM1 A1 G B1 B sg13_lv_nmos w=1u l=0.13u ng=1
XC1 A1 B cap_cmim w=5u l=5u
C1 A1 B 1f
D1 B A1 dantenna
.param unused=1
.ENDS network_syntax
