* Divider case
.include cells.spice
V1 in 0 1
X1 in out 0 lna
.control
op
let vout = v(out)
print vout
.endc
.end
