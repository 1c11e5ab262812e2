* transient that runs far past a short time-out
R1 a b 1k
C1 b 0 1p
V1 a 0 sin(0 1 1g)
.control
tran 1p 1m
print v(b)[10]
.endc
.end
