* network_unequal, l of 5 and 15 um in series and in parallel
.subckt network_unequal A1 B1 A2 B2 B
XR1 A1 mid B rppd w=1u l=5u b=0
XR2 mid B1 B rppd w=1u l=15u b=0
XR3 A2 B2 B rppd w=1u l=5u b=0
XR4 A2 B2 B rppd w=1u l=15u b=0
.ends network_unequal
