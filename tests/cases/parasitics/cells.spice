* Divider with wiring on IN and OUT
.subckt body A B
R1 A B 900
.ends body
.subckt lna IN OUT VSS
Rw1 IN IN__n1 100
XD IN__n1 OUT__n1 body
Rw2 OUT__n1 OUT 50
Cw1 IN__n1 VSS 1e-12
Cw2 OUT VSS 1e-12
XL OUT VSS body
.ends lna
