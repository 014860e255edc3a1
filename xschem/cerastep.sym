v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def=".include spice/cerastep.spice"
template="name=x1 spiceprefix=X"
generated="by scripts/symbols.tcl from the .subckt line"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
L 4 -40 -170 -40 -150 {}
B 5 -42.5 -172.5 -37.5 -167.5 {name=vdd dir=inout}
T {vdd} -36 -146 0 0 0.15 0.15 {}
L 4 -40 170 -40 150 {}
B 5 -42.5 167.5 -37.5 172.5 {name=vss dir=inout}
T {vss} -36 134 0 0 0.15 0.15 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=inp dir=in}
T {inp} -75 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=inn dir=in}
T {inn} -75 -116 0 0 0.15 0.15 {}
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=outp dir=out}
T {outp} 75 -136 0 1 0.15 0.15 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outn dir=out}
T {outn} 75 -116 0 1 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vref dir=in}
T {vref} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=gain3 dir=in}
T {gain3} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=gain2 dir=in}
T {gain2} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=gain1 dir=in}
T {gain1} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=gain0 dir=in}
T {gain0} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=step2 dir=in}
T {step2} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=step1 dir=in}
T {step1} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=step0 dir=in}
T {step0} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=load dir=in}
T {load} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=rst_n dir=in}
T {rst_n} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=pd dir=in}
T {pd} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=settle dir=in}
T {settle} -75 124 0 0 0.15 0.15 {}
T {@name} -80 -186 0 0 0.2 0.2 {}
T {cerastep} -80 174 0 0 0.2 0.2 {}
