v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two tones at 1.000 and 1.010 GHz from the 50 ohm source into the LNA and its buffer, at two levels 5 dB apart. Each run writes the source, the LNA output and the port on a fixed 10 ps grid from 100 to 300 ns, for benches/lna/two_tone_post.py, which reads IIP3 from 200 ns and checks it against the window from 100 ns. The gate-bias networks settle in about 100 ns.} -60 -220 0 0 0.4 0.4 {}
C {lna.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 60 0 2 0 {name=l1 lab=in}
C {lab_pin.sym} 60 20 2 0 {name=l2 lab=out}
C {lab_pin.sym} 60 40 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 60 60 2 0 {name=l4 lab=0}
C {lna_buffer.sym} 300 0 0 0 {name=XBUF}
C {lab_pin.sym} 360 0 2 0 {name=l5 lab=out}
C {lab_pin.sym} 360 20 2 0 {name=l6 lab=buffered}
C {lab_pin.sym} 360 40 2 0 {name=l7 lab=vddb}
C {lab_pin.sym} 360 60 2 0 {name=l8 lab=0}
C {vsource.sym} 600 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=0}
C {vsource.sym} 700 0 0 0 {name=VDDB value="'vdd'" savecurrent=false}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=vddb}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=0}
C {vsource.sym} 0 250 0 0 {name=VTONE1 value="dc 0 sin(0 'tone' 1.000g)" savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=l13 lab=source}
C {lab_pin.sym} 0 280 0 0 {name=l14 lab=between}
C {vsource.sym} 0 350 0 0 {name=VTONE2 value="dc 0 sin(0 'tone' 1.010g)" savecurrent=false}
C {lab_pin.sym} 0 320 0 0 {name=l15 lab=between}
C {lab_pin.sym} 0 380 0 0 {name=l16 lab=0}
C {res.sym} 100 250 0 0 {name=RS value=50}
C {lab_pin.sym} 100 220 0 0 {name=l17 lab=source}
C {lab_pin.sym} 100 280 0 0 {name=l18 lab=block}
C {capa.sym} 200 250 0 0 {name=CIN value=1u}
C {lab_pin.sym} 200 220 0 0 {name=l19 lab=block}
C {lab_pin.sym} 200 280 0 0 {name=l20 lab=in}
C {capa.sym} 300 250 0 0 {name=COUT value=1u}
C {lab_pin.sym} 300 220 0 0 {name=l21 lab=buffered}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=port2}
C {res.sym} 400 250 0 0 {name=RL value=50}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=port2}
C {lab_pin.sym} 400 280 0 0 {name=l24 lab=0}
C {capa.sym} 500 250 0 0 {name=CPAD value=100f}
C {lab_pin.sym} 500 220 0 0 {name=lpad1 lab=in}
C {lab_pin.sym} 500 280 0 0 {name=lpad2 lab=0}
C {devices/code_shown.sym} -60 450 0 0 {name=levels only_toplevel=false value="* Tone amplitude of the source's EMF, -45 dBm available per tone into 50 ohm. From -40 dBm the third-order
* product grows faster than cubic at slow_cold, so both levels sit 5 dB lower, where its slope stays in the post's window.
.param tone=0.0035566
* Tighten the tolerance for products 80 dB below the tones, and integrate by gear, which starts at every corner
.option reltol=1e-5 abstol=1e-11 method=gear
* Solve with KLU, about three times faster than the default solver on the extracted netlists
.option klu"}
C {devices/code_shown.sym} -60 550 0 0 {name=control only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Run the low level, then the high one 5 dB above it
tran 10p 300n 100n 10p
linearize v(source) v(out) v(port2)
wrdata two_tone_low.txt v(source) v(out) v(port2)
alterparam tone=0.0063246
reset
tran 10p 300n 100n 10p
linearize v(source) v(out) v(port2)
wrdata two_tone_high.txt v(source) v(out) v(port2)
.endc"}
