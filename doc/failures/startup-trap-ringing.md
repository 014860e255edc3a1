# False bias current after the pd edge

The first run of the startup bench's power-down case reported that the bias never settled: 20 us at tt, with a supply current that crept up slowly and was still 25 uA at the end of the run, against 62 uA in the ramp cases. Every transistor current inside bias_gm matched the ramp case, and the missing current appeared as a bulk and drain current of the RBUF switch and of MPU, the two pMOS devices whose gates switch with pd.

A lone pfet_01v8 with its gate stepped in 1 ns showed the same slowly decaying terminal current with the default trapezoidal integration, and none with gear or with a 1 ns maximum step. The trapezoidal rule rings on the gate capacitance after the edge, and the bench samples that ringing as current. The startup bench now sets `.options method=gear`. The two ramp cases give the same settling times as before (0.59 us at tt, 1.02 us at slow_cold).
