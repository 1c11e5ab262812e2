* RC high pass in place of lna, least gain at the bottom of the band
.subckt lna IN OUT VDD VSS
CA IN OUT 100f
RA OUT VSS 1k
.ends lna
.subckt lna_buffer IN OUT VDDB VSS
E1 OUT VSS IN VSS 1
.ends lna_buffer
