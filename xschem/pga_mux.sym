v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist pga_mux"
template="name=x1 spiceprefix=X"
generated="by scripts/symbols.tcl from the .subckt line"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -40 -90 -40 -70 {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=vdd dir=inout}
T {vdd} -36 -66 0 0 0.15 0.15 {}
L 4 -40 90 -40 70 {}
B 5 -42.5 87.5 -37.5 92.5 {name=vss dir=inout}
T {vss} -36 54 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ap dir=in}
T {ap} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=an dir=in}
T {an} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=bp dir=in}
T {bp} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bn dir=in}
T {bn} -75 4 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=yp dir=out}
T {yp} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=yn dir=out}
T {yn} 75 -36 0 1 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=sel dir=in}
T {sel} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sel_n dir=in}
T {sel_n} -75 44 0 0 0.15 0.15 {}
T {@name} -80 -106 0 0 0.2 0.2 {}
T {pga_mux} -80 94 0 0 0.2 0.2 {}
