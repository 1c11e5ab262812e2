v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower that drives the 50 ohm port from its own supply. Written by lna/schematics.py from its connection tables.} 0 -160 0 0 0.5 0.5 {}
C {lna_buffer_follower.sym} 0 0 0 0 {name=XF}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=VDDB}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=gf}
C {lab_pin.sym} 60 20 2 0 {name=l3 lab=OUT}
C {lab_pin.sym} 60 40 2 0 {name=l4 lab=VSS}
C {lna_buffer_sink.sym} 400 0 0 0 {name=XK}
C {lab_pin.sym} 460 0 2 0 {name=l5 lab=OUT}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vk}
C {lab_pin.sym} 460 20 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 460 40 2 0 {name=l8 lab=VSS}
C {lna_buffer_sink_replica.sym} 800 0 0 0 {name=XKR}
C {lab_pin.sym} 860 0 2 0 {name=l9 lab=vk}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=vk}
C {lab_pin.sym} 860 20 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 40 2 0 {name=l12 lab=VSS}
C {lna_buffer_rsink.sym} 1200 0 0 0 {name=XRK}
C {lab_pin.sym} 1260 0 2 0 {name=l13 lab=VDDB}
C {lab_pin.sym} 1260 20 2 0 {name=l14 lab=vk}
C {lab_pin.sym} 1260 40 2 0 {name=l15 lab=VSS}
C {lna_buffer_rtop.sym} 1600 0 0 0 {name=XRT}
C {lab_pin.sym} 1660 0 2 0 {name=l16 lab=VDDB}
C {lab_pin.sym} 1660 20 2 0 {name=l17 lab=vbf}
C {lab_pin.sym} 1660 40 2 0 {name=l18 lab=VSS}
C {lna_buffer_rbottom.sym} 2000 0 0 0 {name=XRBT}
C {lab_pin.sym} 2060 0 2 0 {name=l19 lab=vbf}
C {lab_pin.sym} 2060 20 2 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2060 40 2 0 {name=l21 lab=VSS}
C {lna_buffer_rgate.sym} 0 240 0 0 {name=XRG}
C {lab_pin.sym} 60 240 2 0 {name=l22 lab=vbf}
C {lab_pin.sym} 60 260 2 0 {name=l23 lab=gf}
C {lab_pin.sym} 60 280 2 0 {name=l24 lab=VSS}
C {lna_buffer_coupling.sym} 400 240 0 0 {name=XCB}
C {lab_pin.sym} 460 240 2 0 {name=l25 lab=IN}
C {lab_pin.sym} 460 260 2 0 {name=l26 lab=gf}
C {lab_pin.sym} 460 280 2 0 {name=l27 lab=VSS}
C {lna_buffer_decap_vbf.sym} 800 240 0 0 {name=XDBF}
C {lab_pin.sym} 860 240 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 740 240 0 0 {name=l29 lab=vbf}
C {lab_pin.sym} 860 260 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 860 280 2 0 {name=l31 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
