v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dac_amp"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -40 -60 40 {}
L 4 -60 -40 60 0 {}
L 4 -60 40 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -40 33 -40 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 57.5 -37.5 62.5 {name=vbn dir=in}
T {+} -55 -28 0 0 0.2 0.2 {}
T {-} -55 12 0 0 0.2 0.2 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
