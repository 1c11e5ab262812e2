* include of a file that is not there
.include nofile.spice
R1 a 0 1k
V1 a 0 1
.control
op
print i(v1)
.endc
.end
