* bias_gm
.subckt bias_gm a b
.ends
