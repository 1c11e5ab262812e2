* RC low pass in place of lna, least gain at the top of the band
.subckt lna IN OUT VDD VSS
RA IN OUT 1k
CA OUT VSS 100f
.ends lna
.subckt lna_buffer IN OUT VDDB VSS
E1 OUT VSS IN VSS 1
.ends lna_buffer
