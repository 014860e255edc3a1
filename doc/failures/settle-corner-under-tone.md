# Settle corner under the bench tone

The settle pair was first sized as the plan gave it: a resistor of about a tenth of each coupling's bias resistor, in two matched halves with the switch between them, so that the differential corner rose about 22 times.

## Symptom

fast_settle at tt (`signoff sim signoff/cerastep.toml fast_settle --corner tt`, schematic couplings) released on a rising zero crossing of the 1 MHz tone left a 7.2 mV step in the output level after the 0 to 15 change, which took 7.1 us to fall within 5 mV. A release on the tone's peak left 47 mV. The same change with the tone removed left 0.004 mV, so the offsets were cleared and the step was the tone's.

## Cause

The raised corner came to 637 kHz for the four-cell coupling, under the tone. During settle each coupling's capacitor then carries 57 % of its input tone, 55 degrees from it, so no release time leaves the capacitors at their plain-corner charge. S8a's share alone, 44 dB ahead of the output, is about half the output tone.

## Fix

The pair is now a full differential shunt: 1 um halves (1.9 kOhm each) and a W=20 pfet_01v8_lvt (W=10 in out_couple), so that the corner rises several hundred times and each capacitor follows its input. The zero-crossing step fell to about 6 mV, which is what the plain corners leave when the tone restarts behind S8a (see attempts/fast_settle.md). The switch's junctions load the cell input, which raised the tt range error from 1.54 % with the first pair to 1.66 %, so the switch was kept at W=20 where W=40 gave no faster settling.
