# Step error at code 7 to 8 after the couplings behind S4 were shortened

The sign-off runs after the couplings behind S4 got shorter time constants read the stretch row step_error_stretch at 0.212 dB at slow_cold, against 0.15 dB, where it had read 0.125 dB before. The worst step is code 7 to 8 at step word 0, 1.602 dB against a mean step of 1.814 dB.

The cause was found with copies of the sweep deck at slow_cold, run by ngspice with the start-up file that signoff writes (hsa compatibility). With pga_couple2 and pga_couple1 at their earlier 442 and 221 kOhm, the gain at 1 MHz rose by 0.165 dB at code 0, 0.11 dB at code 2 and 0.18 dB at code 8, and by nearly the same at 10 MHz. A loss that does not change with frequency is resistive. The likely path is the coupling resistors loading the on-resistance of the bypass switches ahead of them, so that halving them doubled that loss, which falls unevenly on the codes. That path was not probed node by node. Code 7 to 8 rose to 1.672 dB with the earlier resistors. out_couple's resistance moved the same step by only 0.012 dB.

This is not fixed. Lengthening the couplings again brings back the gain change lobe of the note on gain_step_settle, and wider bypass switches change the drawn core. The stretch row gates nothing, and it stands in signoff/pending with its figure.
