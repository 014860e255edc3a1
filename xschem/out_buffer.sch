v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=outp sim_pinnumber=5}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=outn sim_pinnumber=6}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vbn sim_pinnumber=7}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=pd sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drain}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=drain}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=outn}
T {follower in its own p-well on deep n-well, body on its source: without body effect the gain at 10 MHz is 0.96, not 0.84, so the cells swing 13% less for 50 mV out. 40 um2 of gate, pair offset sigma 1.2 mV} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {sink 200 uA, twenty vbn units, Vds 0.6 V at slow_cold} 40 250 0 0 0.2 0.2 {}
C {capa.sym} 500 0 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 500 30 0 0 {name=l18 lab=vss}
C {capa.sym} 600 0 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=vss}
T {wire estimates} 520 -60 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=C3 m=1 value=60f footprint=1206 device="junction estimate"}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=outp}
C {capa.sym} 800 0 0 0 {name=C4 m=1 value=60f footprint=1206 device="junction estimate"}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=outn}
T {p-well to deep n-well junction of each follower, about 180 um2 and 54 um of edge. The kit's pw2dn diode model returns quantised currents near 15 uA in ngspice at this size, so a fixed capacitance stands in for it} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=MD L=0.35 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 130 -200 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 170 -170 0 0 {name=l27 lab=drain}
C {lab_pin.sym} 170 -200 0 0 {name=l28 lab=vdd}
T {opens both follower drains in power-down, so that vbuf can rest at vdd and out_couple keeps its charge. One device, because the two drain currents sum to a constant. At code 15 and slow_cold it drops 0.12 V and leaves the followers 0.8 V, and L=0.35 keeps its leakage off the loads at fast_hot} 190 -260 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=C5 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 -30 0 0 {name=l29 lab=drain}
C {lab_pin.sym} 900 30 0 0 {name=l30 lab=vss}
