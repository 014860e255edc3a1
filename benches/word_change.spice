* Gain word change at the switch time, step word 7, transparent latches

* gain word steps with 1 ns edges at the switch time, through 1 kOhm
.param from3={floor(code_from/8)} from2={floor(code_from/4)-2*floor(code_from/8)}
.param from1={floor(code_from/2)-2*floor(code_from/4)} from0={code_from-2*floor(code_from/2)}
.param to3={floor(code_to/8)} to2={floor(code_to/4)-2*floor(code_to/8)}
.param to1={floor(code_to/2)-2*floor(code_to/4)} to0={code_to-2*floor(code_to/2)}
vgain3 gain3_drive 0 pwl(0 {vdd*from3} {switch} {vdd*from3} {switch+1n} {vdd*to3})
vgain2 gain2_drive 0 pwl(0 {vdd*from2} {switch} {vdd*from2} {switch+1n} {vdd*to2})
vgain1 gain1_drive 0 pwl(0 {vdd*from1} {switch} {vdd*from1} {switch+1n} {vdd*to1})
vgain0 gain0_drive 0 pwl(0 {vdd*from0} {switch} {vdd*from0} {switch+1n} {vdd*to0})
rgain3 gain3_drive gain3 1k
rgain2 gain2_drive gain2 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k

* step word 7 and transparent latches throughout
vstep2 step2_drive 0 {vdd}
vstep1 step1_drive 0 {vdd}
vstep0 step0_drive 0 {vdd}
rstep2 step2_drive step2 1k
rstep1 step1_drive step1 1k
rstep0 step0_drive step0 1k
vload load_drive 0 {vdd}
rload load_drive load 1k
vreset reset_drive 0 {vdd}
rreset reset_drive rst_n 1k
