v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vss sim_pinnumber=1}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=ap sim_pinnumber=2}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=an sim_pinnumber=3}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=yp sim_pinnumber=4}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=yn sim_pinnumber=5}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vb sim_pinnumber=6}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=settle_n sim_pinnumber=7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP model=cap_mim_m3_1 W=27 L=27 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=yp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ap}
T {four times the four-cell capacitance and an eighth of its resistance, RC 2.6 us, so that the couplings behind S4 add no slow lobe to the settling of a gain change} 20 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=RP1 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=yp}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=rp1}
C {lab_pin.sym} 130 0 0 0 {name=l5 lab=vss}
T {4 segments of 27.5 um, 110 kOhm at tt} 170 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 100 0 0 {name=RP2 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 70 0 0 {name=l6 lab=rp1}
C {lab_pin.sym} 150 130 0 0 {name=l7 lab=rp2}
C {lab_pin.sym} 130 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 200 0 0 {name=RP3 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 170 0 0 {name=l9 lab=rp2}
C {lab_pin.sym} 150 230 0 0 {name=l10 lab=rp3}
C {lab_pin.sym} 130 200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 300 0 0 {name=RP4 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 270 0 0 {name=l12 lab=rp3}
C {lab_pin.sym} 150 330 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 130 300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CN model=cap_mim_m3_1 W=27 L=27 MF=16 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l15 lab=yn}
C {lab_pin.sym} 400 30 0 0 {name=l16 lab=an}
C {sky130_fd_pr/res_high_po.sym} 550 0 0 0 {name=RN1 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -30 0 0 {name=l17 lab=yn}
C {lab_pin.sym} 550 30 0 0 {name=l18 lab=rn1}
C {lab_pin.sym} 530 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 100 0 0 {name=RN2 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 70 0 0 {name=l20 lab=rn1}
C {lab_pin.sym} 550 130 0 0 {name=l21 lab=rn2}
C {lab_pin.sym} 530 100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 200 0 0 {name=RN3 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 170 0 0 {name=l23 lab=rn2}
C {lab_pin.sym} 550 230 0 0 {name=l24 lab=rn3}
C {lab_pin.sym} 530 200 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 300 0 0 {name=RN4 W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 270 0 0 {name=l26 lab=rn3}
C {lab_pin.sym} 550 330 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 530 300 0 0 {name=l28 lab=vss}
C {capa.sym} 800 0 0 0 {name=C1 m=1 value=21.6f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=yp}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 m=1 value=21.4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 -30 0 0 {name=l31 lab=yn}
C {lab_pin.sym} 900 30 0 0 {name=l32 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C3 m=1 value=9.8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 -30 0 0 {name=l33 lab=yp}
C {lab_pin.sym} 1000 30 0 0 {name=l34 lab=yn}
C {capa.sym} 1100 0 0 0 {name=C4 m=1 value=1.2p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 -30 0 0 {name=l35 lab=yp}
C {lab_pin.sym} 1100 30 0 0 {name=l36 lab=ap}
C {capa.sym} 1200 0 0 0 {name=C5 m=1 value=1.2p footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 lab=yn}
C {lab_pin.sym} 1200 30 0 0 {name=l38 lab=an}
T {wire estimates from the extracted four-cell coupling: the output buses' load, which must stay the same in every section for equal loss per cell, and the capacitor fringe, which grows with the unit count} 800 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=RSP W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -330 0 0 {name=ls1 lab=yp}
C {lab_pin.sym} 150 -270 0 0 {name=ls2 lab=sp}
C {lab_pin.sym} 130 -300 0 0 {name=ls3 lab=vss}
T {settle halves, 1.9 kOhm each, half of it the heads, the shortest the drawn pair passes DRC with, matched so that the release injects common mode only} 170 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MS
W=20
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=ls4 lab=sp}
C {lab_pin.sym} 280 -300 0 0 {name=ls5 lab=settle_n}
C {lab_pin.sym} 320 -270 0 0 {name=ls6 lab=sn}
C {lab_pin.sym} 320 -300 0 0 {name=ls7 lab=vb}
T {settle switch between the halves, its n-well on vb so that it has no body effect; W=20 keeps R_on near 1 kOhm at slow_cold, a full differential shunt, and its junctions load the cell input as little as that allows} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 -300 0 0 {name=RSN W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -330 0 0 {name=ls8 lab=yn}
C {lab_pin.sym} 550 -270 0 0 {name=ls9 lab=sn}
C {lab_pin.sym} 530 -300 0 0 {name=ls10 lab=vss}
