# Step error at code 7 to 8 from the bypass switches' drop

## Symptom

After the couplings behind S4 got shorter time constants, the stretch row step_error_stretch read 0.212 dB at slow_cold against 0.15 dB, where it had read 0.125 dB before. The worst step is code 7 to 8 at step word 0, 1.602 dB against a mean step of 1.814 dB (`signoff sim signoff/cerastep.toml sweep --corner slow_cold`, extracted pga_cell, pga_mux and pga_couple).

## Cause

The path was probed node by node with copies of that run's deck (same netlist, same start-up file), with an .ac at 1 MHz at codes 7 and 8, step word 0, reading the differential voltage at each section's input, coupling output, cell outputs and mux output. At code 8, S8b's last cell drives a chain of three bypasses (S4, S2 and S1) into out_couple, and the coupling of every bypassed section hangs on that chain with its resistor to vcm. At code 7, each enabled section drives one mux into the next coupling only.

| Drop at slow_cold, 1 MHz, step word 0 (dB) | Code 7 | Code 8 |
|---|---|---|
| last cell against an inner cell of its section | 0.030 (S4), 0.058 (S2), 0.010 (S1) | 0.008 (S8a), 0.106 (S8b) |
| mux passing the cells | 0.034 (S4), 0.068 (S2), 0.009 (S1) | 0.008 (S8a), 0.119 (S8b) |
| mux passing the section input | 0.015 (S8a), 0.007 (S8b) | 0.111 (S4), 0.077 (S2), 0.009 (S1) |
| sum | 0.231 | 0.438 |

The muxes carry 0.191 dB of the difference and the last cells' output resistance 0.016 dB, so code 8 comes out 0.207 dB short, nearly all of the 0.212 dB step error. The coupling losses, out_couple and the buffer are the same at both codes. The drop of each mux is its on-resistance against everything downstream of it. A scratch deck of the mux alone read 1.76 kOhm differential from the section input to the output at slow_cold, near vcm, and the downstream load at code 8 is mostly the 221 and 110 kOhm of pga_couple2 and pga_couple1. With those two at 442 and 221 kOhm, the same probe read 0.069, 0.061, 0.044 and 0.009 dB across the four muxes at code 8, and code 7 to 8 rose to 1.672 dB.

## Fix

Every pga_mux device is twice as wide (nfet_01v8_lvt W=24 and pfet_01v8_lvt W=48, four fingers each), which halves the on-resistance to 880 Ohm differential at slow_cold. The drawn mux grows by 5 um and pga_group4 stays at SIGNOFF PASS. The coupling resistors keep the short time constants that gain_step_settle needs. The step error now reads 0.030, 0.110, 0.055 and 0.043 dB at tt, slow_cold, slow_hot and fast_hot. The attempts, with the other rows, are in the step-error attempts.
