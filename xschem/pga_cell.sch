v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vtop sim_pinnumber=3}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=inp sim_pinnumber=4}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=inn sim_pinnumber=5}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=outp sim_pinnumber=6}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=outn sim_pinnumber=7}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vcn sim_pinnumber=8}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vbn sim_pinnumber=9}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=en sim_pinnumber=10}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=1.25 W=56.56 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {sub-threshold load, 8 fingers 7.07/1.25, one finger in the replica, 1% wider to hold the 2 dB end at the raised tail current} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M6 L=3.3 W=30.4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=vtop}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vss}
T {saturated load, 8 fingers 3.8/3.3, area for 0.55 mV of Vt mismatch} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M5 L=1.25 W=56.56 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=M7 L=3.3 W=30.4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=vtop}
C {lab_pin.sym} 920 -270 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 920 -300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.5 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
T {pair near weak inversion, gm/I 21 at tt, offset sigma 1 mV} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.5 W=96 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M8 L=0.15 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 430 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 470 230 0 0 {name=l27 lab=sink}
C {lab_pin.sym} 470 200 0 0 {name=l28 lab=vss}
T {tail switch, 5 mV at 180 uA} 490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M3 L=1 W=72 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l29 lab=sink}
C {lab_pin.sym} 430 400 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 470 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 470 400 0 0 {name=l32 lab=vss}
T {tail at 180 uA, 18 units of vbn, Vds 0.20 V at slow_cold, where the bias gives only 70% of it and the saturated loads carry 80% of the current at low overdrive, which sets the cell IM3} 490 350 0 0 0.2 0.2 {}
