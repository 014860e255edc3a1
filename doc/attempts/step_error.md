# Step-error attempts

The stretch row step_error_stretch holds the worst single step against the mean step, both step ends, to 0.15 dB at every corner (`signoff sim signoff/cerastep.toml sweep --corner C`, extracted pga_cell, pga_mux and pga_couple). It read 0.212 dB at slow_cold, code 7 to 8 at step word 0, after pga_couple2 and pga_couple1 were halved to 221 and 110 kOhm for gain_step_settle. The node-by-node probe in the failure note on the step error at code 7 to 8 puts the loss in the bypass muxes' drop into the resistors of the couplings that hang on a chain of bypasses. Two cures follow from it: longer resistors in the couplings behind S4, or muxes of lower on-resistance.

## Attempt 1: the earlier resistors behind S4

pga_couple2 and pga_couple1 went back to 442 and 221 kOhm (RC 5.2 us at tt), on scratch copies of the sign-off run folders with everything else unchanged.

| Figure | Before | Attempt 1 |
|---|---|---|
| step error, slow_cold (dB) | 0.212 | 0.138 |
| range error, tt (%) | 1.73 | 1.68 |
| gain_step, slow_cold sample 3 (us) | 21.4 | 43.5 |
| gain_step, slow_cold sample 6 (us) | 21.8 | 29.0 |
| gain_step, slow_cold sample 9 (us) | 21.2 | 28.4 |

The step error was met, but gain_step_settle was lost: sample 3's third lobe after a change from 0 to 15 at 0.3 V input common mode stayed outside 5 mV until 43.5 us. The three samples are the slowest of the ten. A scratch linear model of the chain (ideal high-passes and gains, 20 draws of cell offsets of 1.2 mV sigma, which give up to 21.6 us with the present couplings) gave up to 42.6 us with these resistors, so the loss is the cascade's lobes and not a common-mode effect. In that model, the worst settling of a plain gain change depends mostly on the sum of the corners of the couplings behind S8a, and little on their order. Taking the corner that the gain step needs from a coupling that never hangs on a bypass chain (S8b, at about four times its corner) brought the model back to 23 us, but that split was not run on transistors, because a change of the muxes leaves every time constant as it is.

## Attempt 2: muxes of half the on-resistance

Every pga_mux device is twice as wide, nfet_01v8_lvt W=24 and pfet_01v8_lvt W=48 with four fingers each, so that the on-resistance at slow_cold near vcm falls from 1.76 to 0.88 kOhm differential (scratch deck of the extracted mux). The drawn mux grows from 21.6 to 26.7 um wide, and `signoff run signoff/pga_group4.toml` ends in SIGNOFF PASS: DRC clean, LVS matches, section gain 11.77, 11.72 and 11.76 dB at tt, slow_cold and fast_hot, area 35,740 um2. The couplings are unchanged.

| Row (figure) | Limit | Before | Attempt 2 |
|---|---|---|---|
| step_error_stretch, tt / slow_cold / slow_hot / fast_hot (dB) | 0.15 | 0.058 / 0.212 / 0.103 / 0.044 | 0.030 / 0.110 / 0.055 / 0.043 |
| range_typical, tt (%) | 2.0 | 1.73 | 1.83 |
| range_corners, worst (%) | 15 | 9.43 (slow_hot) | 9.73 (slow_cold) |
| linearity, worst (dB) | 1.0 | 0.111 | 0.076 |
| range_mismatch, 30 samples (%) | 15 | 13.67 | 13.64 |
| mismatch_step_error, 30 samples (dB) | 0.5 | 0.353 | 0.233 |
| mismatch_offset, 30 samples (mV) | 60 | 3.04 | 2.44 |
| gain_step_settle, 10 samples at slow_cold (us) | 40 | 8.0 to 21.8 | 6.2 to 30.7 |
| gain_step_settle_corners, tt / slow_hot / fast_hot (us) | 40 | 3.2 / 5.8 / 3.7 | 3.2 / 5.8 / 3.7 |
| passband_low, worst (kHz) | 200 | 136.9 (fast_hot) | 136.9 (fast_hot) |
| passband_high, worst (MHz) | 20 | 30.6 (slow_cold) | 31.0 (slow_cold) |
| im3, worst (dBc) | -30 | -32.8 (slow_cold) | -32.6 (slow_cold) |
| noise, tt (nV/rtHz) | 15 | 11.84 | 11.83 |
| noise_corners, worst (nV/rtHz) | 15 | 14.22 (slow_hot) | 14.20 (slow_hot) |
| power, tt / worst (mW) | 9 | 5.66 / 8.73 | 5.66 / 8.73 |
| pd_current, tt / worst (nA) | 1 uA at tt, 10 uA | 3.0 / 38.0 | 3.1 / 43.0 |
| wake_up, worst (us) | 20 | 6.5 (slow_hot) | 6.4 (slow_hot) |
| model_agreement, tt (dB) | 0.3 | 0.029 | 0.029 |
| fast_settle_corners, tt / slow_hot / fast_hot (us, open) | 1 | 1.43 / 0.61 / 1.34 | 1.43 / 0.61 / 1.34 |
| fast_settle, 10 samples at slow_cold (us, open) | 1 | 0.72 to 1.78 | 0.70 to 1.74 |
| fast_settle_far and its peak release, worst (us) | 40 | 1.39 / 6.42 | 1.39 / 6.42 |

The row is met at every corner. The range falls by up to 0.14 dB, because a lower bypass drop lifts code 0 more than code 15, which leaves tt at 1.83 % against 2 %. The wider mux changes the order of the devices in the extracted netlist, so every mismatch sample after S8a draws anew, and the gain_step figures move both ways (sample 1 from 17.8 to 7.8 us, sample 3 from 21.4 to 30.7 us). Sample 3 keeps the waveform it had before: its fourth lobe, which peaked at 4.9 mV near 32 us, now peaks at 5.1 mV, so the settling time jumps to that lobe.

The Attempt 2 figures are from `signoff sim signoff/cerastep.toml BENCH` on commit 5e58724 with extracted pga_cell, pga_mux and pga_couple and the other blocks from their schematics: sweep, passband, noise, two_tone, power, gain_step, wake_up, pd_current, fast_settle and fast_settle_far at tt, slow_cold, slow_hot and fast_hot, range and mismatch with 30 samples and gain_step and fast_settle with 10 samples at slow_cold, and model at tt. The before figures are from the sign-off run on 4963c6c. The settle pairs were not touched, and `make settle-pair` still reads raised-corner ratios of 46 or more at slow_cold and at most 0.062 nA of switch leakage at fast_hot.
