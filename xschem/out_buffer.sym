v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist out_buffer"
template="name=x1 spiceprefix=X"
generated="by scripts/symbols.tcl from the .subckt line"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -40 -70 -40 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
T {vdd} -36 -46 0 0 0.15 0.15 {}
L 4 -40 70 -40 50 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vss dir=inout}
T {vss} -36 34 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
T {inp} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
T {inn} -75 -16 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
T {outp} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outn dir=out}
T {outn} 75 -16 0 1 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbn dir=in}
T {vbn} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pd dir=in}
T {pd} -75 24 0 0 0.15 0.15 {}
T {@name} -80 -86 0 0 0.2 0.2 {}
T {out_buffer} -80 74 0 0 0.2 0.2 {}
