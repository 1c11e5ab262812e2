* network_sky130, two 0.35 um units in series, one by its generic name
.subckt network_sky130 A1 B1 B
XR1 A1 mid B sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1
XR2 mid B1 B sky130_fd_pr__res_xhigh_po W=0.35 L=5 mult=1
.ends network_sky130
