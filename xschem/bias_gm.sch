v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 60 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} 40 100 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} 40 140 0 0 {name=p3 lab=vtop sim_pinnumber=3}
C {iopin.sym} 40 180 0 0 {name=p4 lab=vcn sim_pinnumber=4}
C {iopin.sym} 40 220 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {iopin.sym} 40 260 0 0 {name=p6 lab=vcm sim_pinnumber=6}
C {iopin.sym} 40 300 0 0 {name=p7 lab=vbuf sim_pinnumber=7}
C {iopin.sym} 40 340 0 0 {name=p8 lab=iptat sim_pinnumber=8}
C {iopin.sym} 40 380 0 0 {name=p9 lab=pd sim_pinnumber=9}
C {iopin.sym} 40 420 0 0 {name=p10 lab=pd_n sim_pinnumber=10}
T {Constant-gm core} 200 95 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
W=16
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=vgc}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=vgc}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {large, its offset sets the DAC current} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=M2
W=128
L=4
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 170 0 0 {name=l5 lab=ncas}
C {lab_pin.sym} 520 200 0 0 {name=l6 lab=vgc}
C {lab_pin.sym} 560 230 0 0 {name=l7 lab=nrb}
C {lab_pin.sym} 560 200 0 0 {name=l8 lab=vss}
T {K = 8 copies of M1} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=RB W=2.85 L=83.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 170 0 0 {name=l9 lab=nrb}
C {lab_pin.sym} 880 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l11 lab=vss}
T {sets core current, about 10 uA at tt} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=M2C
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1240 170 0 0 {name=l12 lab=vpc}
C {lab_pin.sym} 1200 200 0 0 {name=l13 lab=vnc}
C {lab_pin.sym} 1240 230 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 1240 200 0 0 {name=l15 lab=vss}
T {holds M2 drain off the supply} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 200 0 0 {name=M3
W=40
L=4
nf=8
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
C {lab_pin.sym} 1580 230 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l17 lab=vpg}
C {lab_pin.sym} 1580 170 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 1580 200 0 0 {name=l19 lab=vdd}
T {lvt mirror for headroom at 1.62 V} 1600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=M3C
W=40
L=2
nf=8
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
C {lab_pin.sym} 1920 230 0 0 {name=l20 lab=pa}
C {lab_pin.sym} 1880 200 0 0 {name=l21 lab=vpc}
C {lab_pin.sym} 1920 170 0 0 {name=l22 lab=vnc}
C {lab_pin.sym} 1920 200 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2240 200 0 0 {name=RA W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 170 0 0 {name=l24 lab=vnc}
C {lab_pin.sym} 2240 230 0 0 {name=l25 lab=vgc}
C {lab_pin.sym} 2220 200 0 0 {name=l26 lab=vss}
T {about 0.3 V, biases M2C} 2280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 200 0 0 {name=M4
W=40
L=4
nf=8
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
C {lab_pin.sym} 2600 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2560 200 0 0 {name=l28 lab=vpg}
C {lab_pin.sym} 2600 170 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 2600 200 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 420 0 0 {name=M4C
W=40
L=2
nf=8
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
C {lab_pin.sym} 220 450 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 180 420 0 0 {name=l32 lab=vpc}
C {lab_pin.sym} 220 390 0 0 {name=l33 lab=vpg}
C {lab_pin.sym} 220 420 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 540 420 0 0 {name=RC W=2.85 L=213.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 390 0 0 {name=l35 lab=vpg}
C {lab_pin.sym} 540 450 0 0 {name=l36 lab=vpc}
C {lab_pin.sym} 520 420 0 0 {name=l37 lab=vss}
T {about 0.25 V, biases the pMOS cascodes} 580 360 0 0 0.2 0.2 {}
T {Start-up, off once the core conducts} 200 535 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MSU
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 610 0 0 {name=l38 lab=vpg}
C {lab_pin.sym} 180 640 0 0 {name=l39 lab=vsu}
C {lab_pin.sym} 220 670 0 0 {name=l40 lab=vgc}
C {lab_pin.sym} 220 640 0 0 {name=l41 lab=vss}
T {pulls vpg down while the core is off} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 640 0 0 {name=MDET
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 610 0 0 {name=l42 lab=vsu}
C {lab_pin.sym} 520 640 0 0 {name=l43 lab=vgc}
C {lab_pin.sym} 560 670 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 560 640 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 640 0 0 {name=MPU
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 670 0 0 {name=l46 lab=vsu}
C {lab_pin.sym} 860 640 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 900 610 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 900 640 0 0 {name=l49 lab=vdd}
T {weak pull-up, off in power-down through its gate on pd} 920 580 0 0 0.2 0.2 {}
T {vbn reference diode} 200 755 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 860 0 0 {name=M11
W=40
L=4
nf=8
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
C {lab_pin.sym} 220 890 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 180 860 0 0 {name=l51 lab=vpg}
C {lab_pin.sym} 220 830 0 0 {name=l52 lab=pe}
C {lab_pin.sym} 220 860 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 860 0 0 {name=M11C
W=40
L=2
nf=8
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
C {lab_pin.sym} 560 890 0 0 {name=l54 lab=pe}
C {lab_pin.sym} 520 860 0 0 {name=l55 lab=vpc}
C {lab_pin.sym} 560 830 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 560 860 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 860 0 0 {name=M12
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 830 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 860 860 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 900 890 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 900 860 0 0 {name=l61 lab=vss}
T {the shared 10 uA unit} 920 800 0 0 0.2 0.2 {}
T {Copy of the core current for the step DAC} 200 975 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1080 0 0 {name=M5
W=40
L=4
nf=8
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
C {lab_pin.sym} 220 1110 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 180 1080 0 0 {name=l63 lab=vpg}
C {lab_pin.sym} 220 1050 0 0 {name=l64 lab=pc}
C {lab_pin.sym} 220 1080 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1080 0 0 {name=M5C
W=40
L=2
nf=8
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
C {lab_pin.sym} 560 1110 0 0 {name=l66 lab=pc}
C {lab_pin.sym} 520 1080 0 0 {name=l67 lab=vpc}
C {lab_pin.sym} 560 1050 0 0 {name=l68 lab=iptat}
C {lab_pin.sym} 560 1080 0 0 {name=l69 lab=vdd}
T {Follower gate bias, vdd - 0.35 V} 200 1195 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=RBUF W=2.85 L=293 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 200 1330 0 0 {name=l71 lab=vbuf}
C {lab_pin.sym} 180 1300 0 0 {name=l72 lab=vss}
T {one unit times RBUF is about 0.35 V. In power-down M7 is off and vbuf rests at vdd, near its working level, because out_couple's capacitors then keep their charge} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1300 0 0 {name=M7
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1270 0 0 {name=l73 lab=vbuf}
C {lab_pin.sym} 520 1300 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 560 1330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 560 1300 0 0 {name=l76 lab=vss}
T {Half-cell replica for vcm} 200 1415 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1520 0 0 {name=M8
W=7.07
L=1.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1490 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 180 1520 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 220 1550 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 220 1520 0 0 {name=l80 lab=vss}
T {one finger of the cell M4} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 1520 0 0 {name=M9
W=3.8
L=3.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 560 1490 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 520 1520 0 0 {name=l82 lab=vtop}
C {lab_pin.sym} 560 1550 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 560 1520 0 0 {name=l84 lab=vss}
T {one finger of the cell M6} 580 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1520 0 0 {name=M10
W=4.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 1490 0 0 {name=l85 lab=vcm}
C {lab_pin.sym} 860 1520 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 900 1550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 900 1520 0 0 {name=l88 lab=vss}
T {one finger's share of the cell tail, 18 units over 16, 11.25 uA} 920 1460 0 0 0.2 0.2 {}
T {Power-down} 200 1635 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1740 0 0 {name=MOFFP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1710 0 0 {name=l89 lab=vpg}
C {lab_pin.sym} 180 1740 0 0 {name=l90 lab=pd_n}
C {lab_pin.sym} 220 1770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 220 1740 0 0 {name=l92 lab=vdd}
T {holds vpg at vdd, reached 0.2 us after pd rises at tt. Minimum width is enough because the start-up is held off, and L=0.5 keeps its leakage small while it is off} 240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1740 0 0 {name=MOFFN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1710 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 520 1740 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 560 1770 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 560 1740 0 0 {name=l96 lab=vss}
T {empties the tail and sink gates on vbn, below 3 mV 55 ns after pd rises at tt} 580 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1740 0 0 {name=MOFFC
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 1710 0 0 {name=l97 lab=vgc}
C {lab_pin.sym} 860 1740 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 900 1770 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 900 1740 0 0 {name=l100 lab=vss}
T {empties the core gate line with vbn, so that M2 and its cascode stop at once} 920 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1740 0 0 {name=MOFFS
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1240 1710 0 0 {name=l101 lab=vsu}
C {lab_pin.sym} 1200 1740 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 1240 1770 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1240 1740 0 0 {name=l104 lab=vss}
T {holds the start-up gate low while MPU is off. It carries only leakage, so it is minimum size} 1260 1680 0 0 0.2 0.2 {}
