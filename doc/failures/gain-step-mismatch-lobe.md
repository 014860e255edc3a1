# Gain-step settling past 40 us in three mismatch samples

## Symptom

After the power-down and settle devices were added, gain_step_settle at slow_cold (`signoff run signoff/cerastep.toml`, 10 mismatch samples, extracted pga_cell, pga_mux and pga_couple) read 15.6 to 51.8 us, with samples 5, 7 and 8 above 40 us. The last landing had read 17.0 to 35.7 us. The corners without mismatch did not move (3.15 us at tt against 3.2).

## Cause

The new devices sit ahead of the cells in the netlist, so every sample now draws a different mismatch for each cell. The settling figure is not a smooth function of the offsets. S8a's offset step passes five high-passes in cascade (S8b, S4, S2, S1 and out_couple), whose step response rings in lobes that each decay with the couplings' time constants. In sample 5 the output moved -187 mV at 9 us, +38 mV at 23 us and -16 mV at 45 us, where out_couple's 10 us time constant (1.77 MOhm) held the last lobe outside 5 mV. A sample whose first excursion exceeds about 60 mV jumps from the second lobe's time (under 35 us) to the third's (near 50 us). The old ten samples all stayed under that size.

## Fix

Halving out_couple's resistance alone gave 13.8 to 49.4 us, still three samples outside. The couplings behind S4 now have half their old time constant in S2 and S1 (pga_couple2 221 kOhm, pga_couple1 110 kOhm, RC 2.6 us) and in out_couple (884 kOhm, RC 5.2 us), so the lobes after the four-cell couplings die within a few microseconds. The same ten samples read 12.0 to 37.8 us (`signoff sim signoff/cerastep.toml gain_step --corner slow_cold`). The coupling capacitors did not change, so the loss per cell and the gain rows stay as they were, and passband_low, which these corners raise, keeps a wide margin.
