v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist step_dac"
template="name=x1 spiceprefix=X"
generated="by scripts/symbols.tcl from the .subckt line"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
L 4 -40 -240 -40 -220 {}
B 5 -42.5 -242.5 -37.5 -237.5 {name=vdd dir=inout}
T {vdd} -36 -216 0 0 0.15 0.15 {}
L 4 -40 240 -40 220 {}
B 5 -42.5 237.5 -37.5 242.5 {name=vss dir=inout}
T {vss} -36 204 0 0 0.15 0.15 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=vref dir=in}
T {vref} -75 -206 0 0 0.15 0.15 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vbn dir=in}
T {vbn} -75 -186 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=iptat dir=in}
T {iptat} -75 -166 0 0 0.15 0.15 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=sel0 dir=in}
T {sel0} -75 -146 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=sel1 dir=in}
T {sel1} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=sel2 dir=in}
T {sel2} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sel3 dir=in}
T {sel3} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sel4 dir=in}
T {sel4} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sel5 dir=in}
T {sel5} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sel6 dir=in}
T {sel6} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel7 dir=in}
T {sel7} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sel_n0 dir=in}
T {sel_n0} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sel_n1 dir=in}
T {sel_n1} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sel_n2 dir=in}
T {sel_n2} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sel_n3 dir=in}
T {sel_n3} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=sel_n4 dir=in}
T {sel_n4} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=sel_n5 dir=in}
T {sel_n5} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=sel_n6 dir=in}
T {sel_n6} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=sel_n7 dir=in}
T {sel_n7} -75 154 0 0 0.15 0.15 {}
L 4 80 -200 100 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=vcn dir=out}
T {vcn} 75 -206 0 1 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=pd dir=in}
T {pd} -75 174 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=pd_n dir=in}
T {pd_n} -75 194 0 0 0.15 0.15 {}
T {@name} -80 -256 0 0 0.2 0.2 {}
T {step_dac} -80 244 0 0 0.2 0.2 {}
