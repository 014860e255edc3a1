v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=ap sim_pinnumber=3}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=an sim_pinnumber=4}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=bp sim_pinnumber=5}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=bn sim_pinnumber=6}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=yp sim_pinnumber=7}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=yn sim_pinnumber=8}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=sel sim_pinnumber=9}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=sel_n sim_pinnumber=10}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNAP L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ap}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=yp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {low Vt, a standard nMOS is off near 0.8 V at slow_cold; four fingers, twice the first width, for the on-resistance given at the pMOS} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPAP L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=sel_n}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=yp}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {with the nMOS, 440 Ohm a side near vcm at slow_cold, half the first value, because the coupling resistors of the bypassed sections load a chain of up to four muxes and its drop set the code 7 to 8 step} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MNBP L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=sel_n}
C {lab_pin.sym} 270 30 0 0 {name=l11 lab=yp}
C {lab_pin.sym} 270 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 200 0 0 {name=MPBP L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 230 200 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 270 230 0 0 {name=l15 lab=yp}
C {lab_pin.sym} 270 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MNAN L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=an}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=yn}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MPAN L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=an}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=sel_n}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=yn}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MNBN L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 730 0 0 0 {name=l26 lab=sel_n}
C {lab_pin.sym} 770 30 0 0 {name=l27 lab=yn}
C {lab_pin.sym} 770 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 200 0 0 {name=MPBN L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 730 200 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 770 230 0 0 {name=l31 lab=yn}
C {lab_pin.sym} 770 200 0 0 {name=l32 lab=vdd}
