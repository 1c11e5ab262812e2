v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise-cancelling LNA core with its bias. Written by lna/schematics.py from its connection tables.} 0 -160 0 0 0.5 0.5 {}
C {lna_m1.sym} 0 0 0 0 {name=XM1}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=d}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=vb1}
C {lab_pin.sym} 60 20 2 0 {name=l3 lab=IN}
C {lab_pin.sym} 60 40 2 0 {name=l4 lab=VSS}
C {lna_m2.sym} 400 0 0 0 {name=XM2}
C {lab_pin.sym} 460 0 2 0 {name=l5 lab=sum}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 460 20 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 460 40 2 0 {name=l8 lab=VSS}
C {lna_m3.sym} 800 0 0 0 {name=XM3}
C {lab_pin.sym} 860 0 2 0 {name=l9 lab=sum}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=g3}
C {lab_pin.sym} 860 20 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 40 2 0 {name=l12 lab=VSS}
C {lna_m4.sym} 1200 0 0 0 {name=XM4}
C {lab_pin.sym} 1260 0 2 0 {name=l13 lab=OUT}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=vb4}
C {lab_pin.sym} 1260 20 2 0 {name=l15 lab=sum}
C {lab_pin.sym} 1260 40 2 0 {name=l16 lab=VSS}
C {lna_rb.sym} 1600 0 0 0 {name=XRB}
C {lab_pin.sym} 1660 0 2 0 {name=l17 lab=IN}
C {lab_pin.sym} 1660 20 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1660 40 2 0 {name=l19 lab=VSS}
C {lna_r1.sym} 2000 0 0 0 {name=XR1}
C {lab_pin.sym} 2060 0 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 2060 20 2 0 {name=l21 lab=d}
C {lab_pin.sym} 2060 40 2 0 {name=l22 lab=VSS}
C {lna_r2.sym} 0 240 0 0 {name=XR2}
C {lab_pin.sym} 60 240 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 60 260 2 0 {name=l24 lab=OUT}
C {lab_pin.sym} 60 280 2 0 {name=l25 lab=VSS}
C {lna_c2.sym} 400 240 0 0 {name=XC2}
C {lab_pin.sym} 460 240 2 0 {name=l26 lab=IN}
C {lab_pin.sym} 460 260 2 0 {name=l27 lab=g2}
C {lab_pin.sym} 460 280 2 0 {name=l28 lab=VSS}
C {lna_c3.sym} 800 240 0 0 {name=XC3}
C {lab_pin.sym} 860 240 2 0 {name=l29 lab=g3}
C {lab_pin.sym} 860 260 2 0 {name=l30 lab=d}
C {lab_pin.sym} 860 280 2 0 {name=l31 lab=VSS}
C {lna_mp.sym} 1200 240 0 0 {name=XMP}
C {lab_pin.sym} 1260 240 2 0 {name=l32 lab=sum}
C {lab_pin.sym} 1140 240 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 1260 260 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1260 280 2 0 {name=l35 lab=VDD}
C {lna_cp.sym} 1600 240 0 0 {name=XCP}
C {lab_pin.sym} 1660 240 2 0 {name=l36 lab=IN}
C {lab_pin.sym} 1660 260 2 0 {name=l37 lab=gp}
C {lab_pin.sym} 1660 280 2 0 {name=l38 lab=VSS}
C {lna_rgp.sym} 2000 240 0 0 {name=XRGP}
C {lab_pin.sym} 2060 240 2 0 {name=l39 lab=vbp}
C {lab_pin.sym} 2060 260 2 0 {name=l40 lab=gp}
C {lab_pin.sym} 2060 280 2 0 {name=l41 lab=VSS}
C {lna_rg2.sym} 0 480 0 0 {name=XRG2}
C {lab_pin.sym} 60 480 2 0 {name=l42 lab=vb2}
C {lab_pin.sym} 60 500 2 0 {name=l43 lab=g2}
C {lab_pin.sym} 60 520 2 0 {name=l44 lab=VSS}
C {lna_rg3.sym} 400 480 0 0 {name=XRG3}
C {lab_pin.sym} 460 480 2 0 {name=l45 lab=vb3}
C {lab_pin.sym} 460 500 2 0 {name=l46 lab=g3}
C {lab_pin.sym} 460 520 2 0 {name=l47 lab=VSS}
C {lna_m1_replica.sym} 800 480 0 0 {name=XM1R}
C {lab_pin.sym} 860 480 2 0 {name=l48 lab=vb1}
C {lab_pin.sym} 740 480 0 0 {name=l49 lab=vb1}
C {lab_pin.sym} 860 500 2 0 {name=l50 lab=inr}
C {lab_pin.sym} 860 520 2 0 {name=l51 lab=VSS}
C {lna_rb_replica.sym} 1200 480 0 0 {name=XRBR}
C {lab_pin.sym} 1260 480 2 0 {name=l52 lab=inr}
C {lab_pin.sym} 1260 500 2 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1260 520 2 0 {name=l54 lab=VSS}
C {lna_m2_replica.sym} 1600 480 0 0 {name=XM2R}
C {lab_pin.sym} 1660 480 2 0 {name=l55 lab=x2}
C {lab_pin.sym} 1540 480 0 0 {name=l56 lab=vb2}
C {lab_pin.sym} 1660 500 2 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1660 520 2 0 {name=l58 lab=VSS}
C {lna_m4_replica2.sym} 2000 480 0 0 {name=XM4R2}
C {lab_pin.sym} 2060 480 2 0 {name=l59 lab=vb2}
C {lab_pin.sym} 1940 480 0 0 {name=l60 lab=vb4}
C {lab_pin.sym} 2060 500 2 0 {name=l61 lab=x2}
C {lab_pin.sym} 2060 520 2 0 {name=l62 lab=VSS}
C {lna_m3_replica.sym} 0 720 0 0 {name=XM3R}
C {lab_pin.sym} 60 720 2 0 {name=l63 lab=x3}
C {lab_pin.sym} -60 720 0 0 {name=l64 lab=vb3}
C {lab_pin.sym} 60 740 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 60 760 2 0 {name=l66 lab=VSS}
C {lna_m4_replica3.sym} 400 720 0 0 {name=XM4R3}
C {lab_pin.sym} 460 720 2 0 {name=l67 lab=vb3}
C {lab_pin.sym} 340 720 0 0 {name=l68 lab=vb4}
C {lab_pin.sym} 460 740 2 0 {name=l69 lab=x3}
C {lab_pin.sym} 460 760 2 0 {name=l70 lab=VSS}
C {lna_m4_bias.sym} 800 720 0 0 {name=XM4B}
C {lab_pin.sym} 860 720 2 0 {name=l71 lab=vb4}
C {lab_pin.sym} 740 720 0 0 {name=l72 lab=vb4}
C {lab_pin.sym} 860 740 2 0 {name=l73 lab=xsum}
C {lab_pin.sym} 860 760 2 0 {name=l74 lab=VSS}
C {lna_rsum.sym} 1200 720 0 0 {name=XRSUM}
C {lab_pin.sym} 1260 720 2 0 {name=l75 lab=xsum}
C {lab_pin.sym} 1260 740 2 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1260 760 2 0 {name=l77 lab=VSS}
C {lna_mp_replica.sym} 1600 720 0 0 {name=XMPR}
C {lab_pin.sym} 1660 720 2 0 {name=l78 lab=xp}
C {lab_pin.sym} 1540 720 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 1660 740 2 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1660 760 2 0 {name=l81 lab=VDD}
C {lna_mp_cascode.sym} 2000 720 0 0 {name=XMPC}
C {lab_pin.sym} 2060 720 2 0 {name=l82 lab=yp}
C {lab_pin.sym} 1940 720 0 0 {name=l83 lab=vb4}
C {lab_pin.sym} 2060 740 2 0 {name=l84 lab=xp}
C {lab_pin.sym} 2060 760 2 0 {name=l85 lab=VSS}
C {lna_n_vbp.sym} 0 960 0 0 {name=XNBP}
C {lab_pin.sym} 60 960 2 0 {name=l86 lab=xp}
C {lab_pin.sym} -60 960 0 0 {name=l87 lab=br}
C {lab_pin.sym} 60 980 2 0 {name=l88 lab=VSS}
C {lab_pin.sym} 60 1000 2 0 {name=l89 lab=VSS}
C {lna_vbp_follower.sym} 400 960 0 0 {name=XMPF}
C {lab_pin.sym} 460 960 2 0 {name=l90 lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l91 lab=yp}
C {lab_pin.sym} 460 980 2 0 {name=l92 lab=vbp}
C {lab_pin.sym} 460 1000 2 0 {name=l93 lab=VSS}
C {lna_vbp_sink.sym} 800 960 0 0 {name=XMPS}
C {lab_pin.sym} 860 960 2 0 {name=l94 lab=vbp}
C {lab_pin.sym} 740 960 0 0 {name=l95 lab=br}
C {lab_pin.sym} 860 980 2 0 {name=l96 lab=VSS}
C {lab_pin.sym} 860 1000 2 0 {name=l97 lab=VSS}
C {lna_ref_n1.sym} 1200 960 0 0 {name=XN1}
C {lab_pin.sym} 1260 960 2 0 {name=l98 lab=a}
C {lab_pin.sym} 1140 960 0 0 {name=l99 lab=br}
C {lab_pin.sym} 1260 980 2 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1260 1000 2 0 {name=l101 lab=VSS}
C {lna_ref_n2.sym} 1600 960 0 0 {name=XN2}
C {lab_pin.sym} 1660 960 2 0 {name=l102 lab=pb}
C {lab_pin.sym} 1540 960 0 0 {name=l103 lab=a}
C {lab_pin.sym} 1660 980 2 0 {name=l104 lab=br}
C {lab_pin.sym} 1660 1000 2 0 {name=l105 lab=VSS}
C {lna_rref.sym} 2000 960 0 0 {name=XRREF}
C {lab_pin.sym} 2060 960 2 0 {name=l106 lab=br}
C {lab_pin.sym} 2060 980 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2060 1000 2 0 {name=l108 lab=VSS}
C {lna_ref_p1.sym} 0 1200 0 0 {name=XP1}
C {lab_pin.sym} 60 1200 2 0 {name=l109 lab=a}
C {lab_pin.sym} -60 1200 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 60 1220 2 0 {name=l111 lab=VDD}
C {lab_pin.sym} 60 1240 2 0 {name=l112 lab=VDD}
C {lna_ref_p2.sym} 400 1200 0 0 {name=XP2}
C {lab_pin.sym} 460 1200 2 0 {name=l113 lab=pb}
C {lab_pin.sym} 340 1200 0 0 {name=l114 lab=pb}
C {lab_pin.sym} 460 1220 2 0 {name=l115 lab=VDD}
C {lab_pin.sym} 460 1240 2 0 {name=l116 lab=VDD}
C {lna_start_pull.sym} 800 1200 0 0 {name=XSP}
C {lab_pin.sym} 860 1200 2 0 {name=l117 lab=st}
C {lab_pin.sym} 740 1200 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 860 1220 2 0 {name=l119 lab=VDD}
C {lab_pin.sym} 860 1240 2 0 {name=l120 lab=VDD}
C {lna_start_sense.sym} 1200 1200 0 0 {name=XSS}
C {lab_pin.sym} 1260 1200 2 0 {name=l121 lab=st}
C {lab_pin.sym} 1140 1200 0 0 {name=l122 lab=br}
C {lab_pin.sym} 1260 1220 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1260 1240 2 0 {name=l124 lab=VSS}
C {lna_start_kick.sym} 1600 1200 0 0 {name=XSK}
C {lab_pin.sym} 1660 1200 2 0 {name=l125 lab=pb}
C {lab_pin.sym} 1540 1200 0 0 {name=l126 lab=st}
C {lab_pin.sym} 1660 1220 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1660 1240 2 0 {name=l128 lab=VSS}
C {lna_p_vb1.sym} 2000 1200 0 0 {name=XPB1}
C {lab_pin.sym} 2060 1200 2 0 {name=l129 lab=vb1}
C {lab_pin.sym} 1940 1200 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 2060 1220 2 0 {name=l131 lab=VDD}
C {lab_pin.sym} 2060 1240 2 0 {name=l132 lab=VDD}
C {lna_p_vb2.sym} 0 1440 0 0 {name=XPB2}
C {lab_pin.sym} 60 1440 2 0 {name=l133 lab=vb2}
C {lab_pin.sym} -60 1440 0 0 {name=l134 lab=pb}
C {lab_pin.sym} 60 1460 2 0 {name=l135 lab=VDD}
C {lab_pin.sym} 60 1480 2 0 {name=l136 lab=VDD}
C {lna_p_vb3.sym} 400 1440 0 0 {name=XPB3}
C {lab_pin.sym} 460 1440 2 0 {name=l137 lab=vb3}
C {lab_pin.sym} 340 1440 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 460 1460 2 0 {name=l139 lab=VDD}
C {lab_pin.sym} 460 1480 2 0 {name=l140 lab=VDD}
C {lna_p_vb4.sym} 800 1440 0 0 {name=XPB4}
C {lab_pin.sym} 860 1440 2 0 {name=l141 lab=vb4}
C {lab_pin.sym} 740 1440 0 0 {name=l142 lab=pb}
C {lab_pin.sym} 860 1460 2 0 {name=l143 lab=VDD}
C {lab_pin.sym} 860 1480 2 0 {name=l144 lab=VDD}
C {lna_p_vbp.sym} 1200 1440 0 0 {name=XPBP}
C {lab_pin.sym} 1260 1440 2 0 {name=l145 lab=yp}
C {lab_pin.sym} 1140 1440 0 0 {name=l146 lab=pb}
C {lab_pin.sym} 1260 1460 2 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1260 1480 2 0 {name=l148 lab=VDD}
C {lna_decap_vb1.sym} 1600 1440 0 0 {name=XDB1}
C {lab_pin.sym} 1660 1440 2 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1540 1440 0 0 {name=l150 lab=vb1}
C {lab_pin.sym} 1660 1460 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1660 1480 2 0 {name=l152 lab=VSS}
C {lna_decap_vb4.sym} 2000 1440 0 0 {name=XDB4}
C {lab_pin.sym} 2060 1440 2 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1940 1440 0 0 {name=l154 lab=vb4}
C {lab_pin.sym} 2060 1460 2 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2060 1480 2 0 {name=l156 lab=VSS}
C {lna_decap_pb.sym} 0 1680 0 0 {name=XDPB}
C {lab_pin.sym} 60 1680 2 0 {name=l157 lab=VDD}
C {lab_pin.sym} -60 1680 0 0 {name=l158 lab=pb}
C {lab_pin.sym} 60 1700 2 0 {name=l159 lab=VDD}
C {lab_pin.sym} 60 1720 2 0 {name=l160 lab=VDD}
C {lna_decap_yp.sym} 400 1680 0 0 {name=XDBP}
C {lab_pin.sym} 460 1680 2 0 {name=l161 lab=VDD}
C {lab_pin.sym} 340 1680 0 0 {name=l162 lab=yp}
C {lab_pin.sym} 460 1700 2 0 {name=l163 lab=VDD}
C {lab_pin.sym} 460 1720 2 0 {name=l164 lab=VDD}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
