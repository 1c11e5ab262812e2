v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise figure of the LNA at its output and of the chain at the buffer output, from a 50 ohm source held at 290 K into a noiseless 50 ohm load. CPAD stands for the input pad with its ESD protection.} -60 -220 0 0 0.4 0.4 {}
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
C {vsource.sym} 0 250 0 0 {name=VS value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=l13 lab=source}
C {lab_pin.sym} 0 280 0 0 {name=l14 lab=0}
C {res.sym} 100 250 0 0 {name=RS value=50}
C {lab_pin.sym} 100 220 0 0 {name=l15 lab=source}
C {lab_pin.sym} 100 280 0 0 {name=l16 lab=block}
C {capa.sym} 200 250 0 0 {name=CIN value=1u}
C {lab_pin.sym} 200 220 0 0 {name=l17 lab=block}
C {lab_pin.sym} 200 280 0 0 {name=l18 lab=in}
C {capa.sym} 300 250 0 0 {name=COUT value=1u}
C {lab_pin.sym} 300 220 0 0 {name=l19 lab=buffered}
C {lab_pin.sym} 300 280 0 0 {name=l20 lab=port2}
C {res.sym} 400 250 0 0 {name=RL value="50 noisy=0"}
C {lab_pin.sym} 400 220 0 0 {name=l21 lab=port2}
C {lab_pin.sym} 400 280 0 0 {name=l22 lab=0}
C {capa.sym} 500 250 0 0 {name=CPAD value=100f}
C {lab_pin.sym} 500 220 0 0 {name=lpad1 lab=in}
C {lab_pin.sym} 500 280 0 0 {name=lpad2 lab=0}
C {devices/code_shown.sym} -60 400 0 0 {name=control only_toplevel=false value=".control
* Hold the source resistor at 290 K whatever the corner temperature
op
let corner = @rs[temp]
let source_dtemp = 16.85 - corner
alter @rs[dtemp] = source_dtemp

* Sweep the band in 100 MHz steps, so that the eighth point is 1 GHz
noise v(out) vs lin 22 300meg 2.4g
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_band_db = vecmax(nf)
let nf_db = nf[7]
print frequency[7] nf_db nf_band_db

* Take the noise figure of the chain at the buffer output
noise v(port2) vs lin 22 300meg 2.4g
setplot noise3
let nf_chain = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_chain_db = nf_chain[7]
print nf_chain_db
.endc"}
