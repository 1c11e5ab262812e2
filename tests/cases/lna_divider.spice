* Divider of 1 to 3 in place of lna, and a follower with a 50 ohm output in place of lna_buffer
.subckt lna IN OUT VDD VSS
RA IN OUT 2k
RB OUT VSS 1k
.ends lna
.subckt lna_buffer IN OUT VDDB VSS
E1 inner VSS IN VSS 1
RO inner OUT 50
.ends lna_buffer
