* Static gain and step words through 1 kOhm

.param gain_bit3={floor(code/8)} gain_bit2={floor(code/4)-2*floor(code/8)}
.param gain_bit1={floor(code/2)-2*floor(code/4)} gain_bit0={code-2*floor(code/2)}
.param step_bit2={floor(word/4)} step_bit1={floor(word/2)-2*floor(word/4)} step_bit0={word-2*floor(word/2)}

vgain3 gain3_drive 0 {vdd*gain_bit3}
vgain2 gain2_drive 0 {vdd*gain_bit2}
vgain1 gain1_drive 0 {vdd*gain_bit1}
vgain0 gain0_drive 0 {vdd*gain_bit0}
vstep2 step2_drive 0 {vdd*step_bit2}
vstep1 step1_drive 0 {vdd*step_bit1}
vstep0 step0_drive 0 {vdd*step_bit0}
rgain3 gain3_drive gain3 1k
rgain2 gain2_drive gain2 1k
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rstep2 step2_drive step2 1k
rstep1 step1_drive step1 1k
rstep0 step0_drive step0 1k

* latches held transparent so that .op finds no bistable state
vload load_drive 0 {vdd}
rload load_drive load 1k
vreset reset_drive 0 {vdd}
rreset reset_drive rst_n 1k

* power-down and fast settling off, as waveforms that a transient can alter
vpd pd_drive 0 pwl(0 0 1 0)
rpd pd_drive pd 1k
vsettle settle_drive 0 pwl(0 0 1 0)
rsettle settle_drive settle 1k
