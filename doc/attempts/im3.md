# IM3 attempts

The IM3 row asks for -30 dBc or less with two tones of 50 mV peak each at the differential output, at code 15 and step word 7. The project holds itself to -33 dBc at every corner. When these figures were taken, the two_tone bench levelled each tone by its measured output in three passes. It refuses a figure when a tone ends more than 1% from 50 mV, so every figure below is at 50 mV per tone within 0.1 mV.

All figures come from the schematic netlists, through `signoff sim CONFIG two_tone --schematic --samples 0 --corner C`. Attempts 1 and 2 ran before the coupling wire estimates of pga_couple1 and pga_couple2 were added. The starting point and attempt 3 ran on the present tree. That change moved the slow_cold figure by 0.04 dB.

## Starting point

| Corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| IM3 (dBc) | -37.1 | -30.2 | -37.1 | -43.6 |

The block bench (`make im3-split CORNER=slow_cold`) showed that the cells set the figure, and that the S1 mux, out_couple and the buffer add nothing measurable (see failures/cell-im3-slow-cold.md).

## Attempt 1: followers without body effect

The out_buffer followers were given their own p-well on deep n-well, with the body on the source, and a 60 fF estimate of the p-well junction on each output. The follower gain at 10 MHz rose from 0.84 to 0.95, so the cells swing 12% less for 50 mV out.

| Corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| IM3 (dBc) | -39.4 | -32.3 | -39.6 | -46.0 |

It missed -33 dBc at slow_cold by 0.7 dB. The follower gain was then within 5% of 1, so no follower into this load could have given more than about 1 dB, and the cells had to change too. A first run of this attempt used the kit's pw2dn diode for the junction and gave -30.0 dBc at slow_hot. That diode model returns quantised currents near 15 uA in ngspice at this area, so a fixed capacitance replaced it.

## Attempt 2: more tail current

The cell's tail (M3) went from 16 to 18 vbn units (W=72), and M4 and M5 from W=56 to W=56.5 to hold the 2 dB end at tt. The followers were as in attempt 1.

| Corner | slow_cold |
|---|---|
| IM3 (dBc) | -33.3 |

It held -33 dBc by only 0.3 dB. Doubling the followers and their sinks (W=80 each, 200 uA) gave -33.5 dBc. Block runs of a single cell at slow_cold and tt showed why a larger change in the cell does not fit. Every change that raises the saturated loads' overdrive also raises the gain at the 2 dB end at tt or lowers it at the 3 dB end, by 0.1 to 0.2 dB per cell, which is 1.5 to 3 dB of range against the 2% range_typical limit. A tail of 20 units gave -42.3 dBc for one cell against -39.8 dBc, but moved the 2 dB end up by 5% at tt.

## Attempt 3: final sizes

M4 and M5 were set to W=56.56 (fingers of 7.07 um, on the layout grid), with the followers and sinks of attempt 2.

| Corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| IM3 (dBc) | -41.1 | -33.5 | -41.4 | -47.5 |
| Tone (mV) | 49.99 | 49.96 | 49.98 | 50.00 |

It holds at every corner, with 0.5 dB to spare at slow_cold. With the drawn leaves (pga_cell, pga_mux and pga_couple extracted, `signoff sim signoff/cerastep.toml two_tone --corner C`) the figures are -40.8, -33.1, -41.0 and -47.2 dBc, so only 0.1 dB is left at slow_cold. Wider followers (W=120 and W=160 with their sinks) gave -33.15 and -33.13 dBc there and were not kept. The next step, if more margin is needed, is a tail of 18.5 units (M3 W=74), which gave 0.26 dB more on the schematic and moves the tt range error to 1.4%.

The other rows, from `signoff sim CONFIG BENCH --schematic --samples 0` on the same tree before and after the change:

| Row | Limit | Before, tt | After, tt | Before, slow_cold | After, slow_cold |
|---|---|---|---|---|---|
| range error | 2% at tt, 15% | 0.79% | 1.09% | 9.18% | 8.13% |
| linearity | 1.0 dB | 0.037 dB | 0.043 dB | 0.052 dB | 0.056 dB |
| step error (stretch) | 0.15 dB | 0.022 dB | 0.024 dB | 0.097 dB | 0.095 dB |
| step word error | 0.5 dB | 0.035 dB | 0.010 dB | 0.397 dB | 0.312 dB |
| lower -3 dB point | 200 kHz | 77.1 kHz | 77.1 kHz | 64.4 kHz | 64.4 kHz |
| upper -3 dB point | 20 MHz | 38.7 MHz | 42.9 MHz | 31.5 MHz | 34.7 MHz |
| noise at 1 MHz | 15 nV/rtHz at tt | 12.2 | 11.9 | | |
| power | 9 mW at tt | 4.76 mW | 5.65 mW | | |
| bias start-up | 10 us | 0.55 us | 0.58 us | 1.49 us | 3.11 us |
| settling after a gain change | 40 us | 3.11 us | 3.17 us | 31.9 us | 32.6 us |

The settling at slow_cold is the worst of 10 mismatch samples (`--samples 10`). The start-up at slow_cold is slower because the fifteen tails load vbn with 12% more gate area, and it stays well inside its limit. The mismatch rows at slow_cold, 30 samples (`--samples 30`):

| Row | Limit | Before | After |
|---|---|---|---|
| every sample monotonic | all | all 30 | all 30 |
| single-step error | 0.5 dB | 0.372 dB | 0.359 dB |
| output offset | 60 mV | 4.19 mV | 3.30 mV |
