v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 60 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} 40 100 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} 40 140 0 0 {name=p3 lab=vref sim_pinnumber=3}
C {iopin.sym} 40 180 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {iopin.sym} 40 220 0 0 {name=p5 lab=iptat sim_pinnumber=5}
C {iopin.sym} 40 260 0 0 {name=p6 lab=sel0 sim_pinnumber=6}
C {iopin.sym} 40 300 0 0 {name=p7 lab=sel1 sim_pinnumber=7}
C {iopin.sym} 40 340 0 0 {name=p8 lab=sel2 sim_pinnumber=8}
C {iopin.sym} 40 380 0 0 {name=p9 lab=sel3 sim_pinnumber=9}
C {iopin.sym} 40 420 0 0 {name=p10 lab=sel4 sim_pinnumber=10}
C {iopin.sym} 40 460 0 0 {name=p11 lab=sel5 sim_pinnumber=11}
C {iopin.sym} 40 500 0 0 {name=p12 lab=sel6 sim_pinnumber=12}
C {iopin.sym} 40 540 0 0 {name=p13 lab=sel7 sim_pinnumber=13}
C {iopin.sym} 40 580 0 0 {name=p14 lab=sel_n0 sim_pinnumber=14}
C {iopin.sym} 40 620 0 0 {name=p15 lab=sel_n1 sim_pinnumber=15}
C {iopin.sym} 40 660 0 0 {name=p16 lab=sel_n2 sim_pinnumber=16}
C {iopin.sym} 40 700 0 0 {name=p17 lab=sel_n3 sim_pinnumber=17}
C {iopin.sym} 40 740 0 0 {name=p18 lab=sel_n4 sim_pinnumber=18}
C {iopin.sym} 40 780 0 0 {name=p19 lab=sel_n5 sim_pinnumber=19}
C {iopin.sym} 40 820 0 0 {name=p20 lab=sel_n6 sim_pinnumber=20}
C {iopin.sym} 40 860 0 0 {name=p21 lab=sel_n7 sim_pinnumber=21}
C {iopin.sym} 40 900 0 0 {name=p22 lab=vcn sim_pinnumber=22}
C {iopin.sym} 40 940 0 0 {name=p23 lab=pd sim_pinnumber=23}
C {iopin.sym} 40 980 0 0 {name=p24 lab=pd_n sim_pinnumber=24}
T {Voltage-to-current loop, top of RREF held at vref} 200 95 0 0 0.3 0.3 {}
C {xschem/dac_amp.sym} 200 200 0 0 {name=AMP}
C {lab_pin.sym} 200 140 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 260 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 180 0 0 {name=l3 lab=fb}
C {lab_pin.sym} 120 220 0 0 {name=l4 lab=vref}
C {lab_pin.sym} 280 200 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 160 260 0 0 {name=l6 lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 540 200 0 0 {name=RPROBE W=2.85 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 170 0 0 {name=l7 lab=t}
C {lab_pin.sym} 540 230 0 0 {name=l8 lab=fb}
C {lab_pin.sym} 520 200 0 0 {name=l9 lab=vss}
T {series break for the loop-gain probe, no DC current} 580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MPASS
W=96
L=2
nf=12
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
C {lab_pin.sym} 900 230 0 0 {name=l10 lab=t}
C {lab_pin.sym} 860 200 0 0 {name=l11 lab=vg}
C {lab_pin.sym} 900 170 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l13 lab=vdd}
T {three copy units, 10 uA} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 200 0 0 {name=RREF W=2.85 L=1052 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 170 0 0 {name=l14 lab=t}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=rref_bottom}
C {lab_pin.sym} 1200 200 0 0 {name=l16 lab=vss}
T {about 120 kOhm} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CC model=cap_mim_m3_1 W=30 L=33 MF=3 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 1560 230 0 0 {name=l18 lab=nz}
T {Miller, about 6 pF, splits the vg and t poles} 1600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 200 0 0 {name=RZ W=2.85 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l19 lab=nz}
C {lab_pin.sym} 1900 230 0 0 {name=l20 lab=t}
C {lab_pin.sym} 1880 200 0 0 {name=l21 lab=vss}
T {moves the Miller zero to the left half plane} 1940 140 0 0 0.2 0.2 {}
T {Copies of the pass current} 200 315 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MCOPY
W=64
L=2
nf=8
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
C {lab_pin.sym} 220 450 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 180 420 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 220 390 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l25 lab=vdd}
T {two units, two thirds of the pass current} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 420 0 0 {name=MREF
W=8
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
C {lab_pin.sym} 560 390 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 520 420 0 0 {name=l27 lab=nref}
C {lab_pin.sym} 560 450 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 420 0 0 {name=MCB
W=32
L=2
nf=4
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
C {lab_pin.sym} 900 450 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 860 420 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 900 390 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 900 420 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1220 420 0 0 {name=MCASD
W=1
L=16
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
C {lab_pin.sym} 1240 390 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 1200 420 0 0 {name=l35 lab=vcas}
C {lab_pin.sym} 1240 450 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1240 420 0 0 {name=l37 lab=vss}
T {weak diode, cascode gate bias} 1260 360 0 0 0.2 0.2 {}
T {Cascoded sink under the string} 200 535 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MIPTAT
W=8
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
C {lab_pin.sym} 220 610 0 0 {name=l38 lab=iptat}
C {lab_pin.sym} 180 640 0 0 {name=l39 lab=iptat}
C {lab_pin.sym} 220 670 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l41 lab=vss}
T {takes the bias core copy} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 640 0 0 {name=MSREF
W=8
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
C {lab_pin.sym} 560 610 0 0 {name=l42 lab=nsum}
C {lab_pin.sym} 520 640 0 0 {name=l43 lab=nref}
C {lab_pin.sym} 560 670 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 560 640 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 640 0 0 {name=MSPTAT
W=8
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
C {lab_pin.sym} 900 610 0 0 {name=l46 lab=nsum}
C {lab_pin.sym} 860 640 0 0 {name=l47 lab=iptat}
C {lab_pin.sym} 900 670 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 900 640 0 0 {name=l49 lab=vss}
T {k = 1} 920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 640 0 0 {name=MCAS
W=8
L=1
nf=2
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
C {lab_pin.sym} 1240 610 0 0 {name=l50 lab=tap7}
C {lab_pin.sym} 1200 640 0 0 {name=l51 lab=vcas}
C {lab_pin.sym} 1240 670 0 0 {name=l52 lab=nsum}
C {lab_pin.sym} 1240 640 0 0 {name=l53 lab=vss}
T {drain follows vdd, so cascoded} 1260 580 0 0 0.2 0.2 {}
T {String from vdd, dV = R(tap) I(dac)} 200 755 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 860 0 0 {name=RTOP W=2.85 L=62.341 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 830 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 200 890 0 0 {name=l55 lab=tap0}
C {lab_pin.sym} 180 860 0 0 {name=l56 lab=vss}
T {sets dV at word 0} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 860 0 0 {name=RSTEP1 W=2.85 L=2.441 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 830 0 0 {name=l57 lab=tap0}
C {lab_pin.sym} 540 890 0 0 {name=l58 lab=tap1}
C {lab_pin.sym} 520 860 0 0 {name=l59 lab=vss}
T {steps shrink toward word 7, so each word adds equal dB} 580 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 860 0 0 {name=RSTEP2 W=2.85 L=2.257 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 830 0 0 {name=l60 lab=tap1}
C {lab_pin.sym} 880 890 0 0 {name=l61 lab=tap2}
C {lab_pin.sym} 860 860 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 860 0 0 {name=RSTEP3 W=2.85 L=2.098 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 830 0 0 {name=l63 lab=tap2}
C {lab_pin.sym} 1220 890 0 0 {name=l64 lab=tap3}
C {lab_pin.sym} 1200 860 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 860 0 0 {name=RSTEP4 W=2.85 L=1.959 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 830 0 0 {name=l66 lab=tap3}
C {lab_pin.sym} 1560 890 0 0 {name=l67 lab=tap4}
C {lab_pin.sym} 1540 860 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 860 0 0 {name=RSTEP5 W=2.85 L=1.836 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 830 0 0 {name=l69 lab=tap4}
C {lab_pin.sym} 1900 890 0 0 {name=l70 lab=tap5}
C {lab_pin.sym} 1880 860 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 860 0 0 {name=RSTEP6 W=2.85 L=1.726 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 830 0 0 {name=l72 lab=tap5}
C {lab_pin.sym} 2240 890 0 0 {name=l73 lab=tap6}
C {lab_pin.sym} 2220 860 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2580 860 0 0 {name=RSTEP7 W=2.85 L=1.627 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 830 0 0 {name=l75 lab=tap6}
C {lab_pin.sym} 2580 890 0 0 {name=l76 lab=tap7}
C {lab_pin.sym} 2560 860 0 0 {name=l77 lab=vss}
T {One-hot tap switches} 200 975 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=MSW0
W=4
L=0.15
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
C {lab_pin.sym} 220 1110 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 180 1080 0 0 {name=l79 lab=sel_n0}
C {lab_pin.sym} 220 1050 0 0 {name=l80 lab=tap0}
C {lab_pin.sym} 220 1080 0 0 {name=l81 lab=vdd}
T {pMOS only, taps sit near vdd} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1080 0 0 {name=MSW1
W=4
L=0.15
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
C {lab_pin.sym} 560 1110 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 520 1080 0 0 {name=l83 lab=sel_n1}
C {lab_pin.sym} 560 1050 0 0 {name=l84 lab=tap1}
C {lab_pin.sym} 560 1080 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 1080 0 0 {name=MSW2
W=4
L=0.15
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
C {lab_pin.sym} 900 1110 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 860 1080 0 0 {name=l87 lab=sel_n2}
C {lab_pin.sym} 900 1050 0 0 {name=l88 lab=tap2}
C {lab_pin.sym} 900 1080 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1080 0 0 {name=MSW3
W=4
L=0.15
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
C {lab_pin.sym} 1240 1110 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1200 1080 0 0 {name=l91 lab=sel_n3}
C {lab_pin.sym} 1240 1050 0 0 {name=l92 lab=tap3}
C {lab_pin.sym} 1240 1080 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1080 0 0 {name=MSW4
W=4
L=0.15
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
C {lab_pin.sym} 1580 1110 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 1540 1080 0 0 {name=l95 lab=sel_n4}
C {lab_pin.sym} 1580 1050 0 0 {name=l96 lab=tap4}
C {lab_pin.sym} 1580 1080 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1080 0 0 {name=MSW5
W=4
L=0.15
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
C {lab_pin.sym} 1920 1110 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 1880 1080 0 0 {name=l99 lab=sel_n5}
C {lab_pin.sym} 1920 1050 0 0 {name=l100 lab=tap5}
C {lab_pin.sym} 1920 1080 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1080 0 0 {name=MSW6
W=4
L=0.15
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
C {lab_pin.sym} 2260 1110 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 2220 1080 0 0 {name=l103 lab=sel_n6}
C {lab_pin.sym} 2260 1050 0 0 {name=l104 lab=tap6}
C {lab_pin.sym} 2260 1080 0 0 {name=l105 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1080 0 0 {name=MSW7
W=4
L=0.15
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
C {lab_pin.sym} 2600 1110 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 2560 1080 0 0 {name=l107 lab=sel_n7}
C {lab_pin.sym} 2600 1050 0 0 {name=l108 lab=tap7}
C {lab_pin.sym} 2600 1080 0 0 {name=l109 lab=vdd}
T {vcn decoupling to vdd} 200 1195 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=CVCN model=cap_mim_m3_1 W=30 L=28 MF=8 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 200 1330 0 0 {name=l111 lab=vdd}
T {about 13.5 pF, pole under 1 MHz at every corner} 240 1240 0 0 0.2 0.2 {}
T {Power-down} 200 1415 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 0 {name=MOFFG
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
C {lab_pin.sym} 220 1490 0 0 {name=l112 lab=vg}
C {lab_pin.sym} 180 1520 0 0 {name=l113 lab=pd_n}
C {lab_pin.sym} 220 1550 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 220 1520 0 0 {name=l115 lab=vdd}
T {turns the pass device and its copies off. Otherwise dac_amp's output keeps its last level on CC and they keep running with the string sink} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1520 0 0 {name=MOFFV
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
C {lab_pin.sym} 560 1490 0 0 {name=l116 lab=vcn}
C {lab_pin.sym} 520 1520 0 0 {name=l117 lab=pd_n}
C {lab_pin.sym} 560 1550 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 560 1520 0 0 {name=l119 lab=vdd}
T {pulls vcn to vdd. Holding vcn on CVCN with every tap open woke later (1.95 against 1.93 us after 2 us of power-down at tt), because the idle cells' outputs rise and drag the held vcn through the load gates, leaving 67 of its 162 mV} 580 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1520 0 0 {name=MREFSW
W=20
L=0.15
nf=2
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
C {lab_pin.sym} 900 1490 0 0 {name=l120 lab=rref_bottom}
C {lab_pin.sym} 860 1520 0 0 {name=l121 lab=pd_n}
C {lab_pin.sym} 900 1550 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 900 1520 0 0 {name=l123 lab=vss}
T {opens RREF so that t can wait at vdd. W=20 moves dV at word 7 by 0.03 mV at tt} 920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1520 0 0 {name=MOFFT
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
C {lab_pin.sym} 1240 1490 0 0 {name=l124 lab=t}
C {lab_pin.sym} 1200 1520 0 0 {name=l125 lab=pd_n}
C {lab_pin.sym} 1240 1550 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1240 1520 0 0 {name=l127 lab=vdd}
T {holds t at vdd, so that CC stays near its working charge and dac_amp need not recharge it on wake-up. vcn then settled 2.0 us after pd fell at tt and 3.2 us at slow_cold, against 3.1 and 4.8 us with t left to fall to vss} 1260 1460 0 0 0.2 0.2 {}
