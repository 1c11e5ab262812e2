* measure that fails inside the control section, after which ngspice exits 0
R1 a 0 1k
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
.control
tran 1n 20n
meas tran crossing when v(a)=5 rise=1
let peak = 1
print peak
.endc
.end
