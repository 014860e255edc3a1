# Two-tone figures from a window shorter than 2 us

The two_tone bench reads IM3 with a Hann window over the last 2 us of its measured pass, whose bins lie 0.5 MHz apart. A 1 us window, which also holds whole periods of 9, 10, 11 and 12 MHz, was tried so that the pass could be shorter.

## Symptom

Read from the tt record of the earlier bench (`signoff sim signoff/cerastep.toml two_tone --corner tt` on commit 7f5297f, extracted pga_cell, pga_mux and pga_couple, the other blocks from their schematics), the figure script with a 1 us window gave tones of 25 mV and IM3 near 0 dBc. A rectangular 1 us window read the upper product at -40.1 to -41.0 dBc as it slid from 0.5 to 1.5 us out to 2 to 3 us, and at -41.5 dBc from 0.2 to 1.2 us, against -40.5 dBc from the 2 us Hann window.

## Cause

Hann's main lobe spans two bins each side, so in a 1 us window tones 1 MHz apart fall into each other's lobes. A rectangular window parts them, but its sidelobes fall only as 1/k, and the output's level drifts by about 0.6 mV/us while the couplings recover from the start of the tones. That drift reaches the product bins and moves the figure by up to 0.4 dB with the window's position.

## Fix

The window stays at 2 us. It is now an argument of scripts/im3_figures.tcl, which refuses a window that does not hold two or more whole periods of the tone spacing. What was cut is the lead-in: from the same record, a 2 us Hann window starting at 0.25 us read -40.512 dBc and one starting at 1 us -40.525 dBc, so the measured pass now runs 2.25 us.
