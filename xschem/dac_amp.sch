v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 60 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} 40 100 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} 40 140 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {iopin.sym} 40 180 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {iopin.sym} 40 220 0 0 {name=p5 lab=out sim_pinnumber=5}
C {iopin.sym} 40 260 0 0 {name=p6 lab=vbn sim_pinnumber=6}
T {Input pair on one vbn unit} 200 95 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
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
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {tail, one 10 uA unit} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=M2
W=4
L=2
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
C {lab_pin.sym} 560 170 0 0 {name=l5 lab=da}
C {lab_pin.sym} 520 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 560 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 560 200 0 0 {name=l8 lab=vss}
T {5 uA a side} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=M3
W=4
L=2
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
C {lab_pin.sym} 900 170 0 0 {name=l9 lab=db}
C {lab_pin.sym} 860 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 900 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 900 200 0 0 {name=l12 lab=vss}
T {pMOS mirrors with self-biased lvt cascodes} 200 315 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 420 0 0 {name=M4
W=4
L=4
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
C {lab_pin.sym} 220 450 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 180 420 0 0 {name=l14 lab=da}
C {lab_pin.sym} 220 390 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l16 lab=vdd}
T {weak, so the cascode below has room} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 420 0 0 {name=M4C
W=40
L=2
nf=4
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
C {lab_pin.sym} 560 450 0 0 {name=l17 lab=da}
C {lab_pin.sym} 520 420 0 0 {name=l18 lab=da}
C {lab_pin.sym} 560 390 0 0 {name=l19 lab=sa}
C {lab_pin.sym} 560 420 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 420 0 0 {name=M5
W=4
L=4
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
C {lab_pin.sym} 900 450 0 0 {name=l21 lab=sc}
C {lab_pin.sym} 860 420 0 0 {name=l22 lab=da}
C {lab_pin.sym} 900 390 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 900 420 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 420 0 0 {name=M5C
W=40
L=2
nf=4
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
C {lab_pin.sym} 1240 450 0 0 {name=l25 lab=dc}
C {lab_pin.sym} 1200 420 0 0 {name=l26 lab=da}
C {lab_pin.sym} 1240 390 0 0 {name=l27 lab=sc}
C {lab_pin.sym} 1240 420 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 420 0 0 {name=M8
W=4
L=4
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
C {lab_pin.sym} 1580 450 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 1540 420 0 0 {name=l30 lab=db}
C {lab_pin.sym} 1580 390 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 420 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 420 0 0 {name=M8C
W=40
L=2
nf=4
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
C {lab_pin.sym} 1920 450 0 0 {name=l33 lab=db}
C {lab_pin.sym} 1880 420 0 0 {name=l34 lab=db}
C {lab_pin.sym} 1920 390 0 0 {name=l35 lab=sb}
C {lab_pin.sym} 1920 420 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 420 0 0 {name=M9
W=4
L=4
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
C {lab_pin.sym} 2260 450 0 0 {name=l37 lab=so}
C {lab_pin.sym} 2220 420 0 0 {name=l38 lab=db}
C {lab_pin.sym} 2260 390 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2260 420 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 420 0 0 {name=M9C
W=40
L=2
nf=4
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
C {lab_pin.sym} 2600 450 0 0 {name=l41 lab=out}
C {lab_pin.sym} 2560 420 0 0 {name=l42 lab=db}
C {lab_pin.sym} 2600 390 0 0 {name=l43 lab=so}
C {lab_pin.sym} 2600 420 0 0 {name=l44 lab=vdd}
T {nMOS mirror with lvt cascodes} 200 535 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M6
W=4
L=8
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
C {lab_pin.sym} 220 610 0 0 {name=l45 lab=nd}
C {lab_pin.sym} 180 640 0 0 {name=l46 lab=dc}
C {lab_pin.sym} 220 670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 640 0 0 {name=M6C
W=40
L=2
nf=4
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
C {lab_pin.sym} 560 610 0 0 {name=l49 lab=dc}
C {lab_pin.sym} 520 640 0 0 {name=l50 lab=dc}
C {lab_pin.sym} 560 670 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 560 640 0 0 {name=l52 lab=vss}
T {lvt, so the output can reach 0.4 V} 580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 640 0 0 {name=M7
W=4
L=8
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
C {lab_pin.sym} 900 610 0 0 {name=l53 lab=no}
C {lab_pin.sym} 860 640 0 0 {name=l54 lab=dc}
C {lab_pin.sym} 900 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 900 640 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 640 0 0 {name=M7C
W=40
L=2
nf=4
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
C {lab_pin.sym} 1240 610 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1200 640 0 0 {name=l58 lab=dc}
C {lab_pin.sym} 1240 670 0 0 {name=l59 lab=no}
C {lab_pin.sym} 1240 640 0 0 {name=l60 lab=vss}
