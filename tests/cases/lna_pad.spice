* Matched 6.02 dB resistive pad in place of lna, and a unit follower in place of lna_buffer
.subckt lna IN OUT VDD VSS
RA IN mid 16.6667
RB mid VSS 66.6667
RC mid OUT 16.6667
.ends lna
.subckt lna_buffer IN OUT VDDB VSS
E1 OUT VSS IN VSS 1
.ends lna_buffer
