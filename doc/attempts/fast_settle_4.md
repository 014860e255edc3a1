# Fast settling, attempt 4: a split of the couplings' corners

Row fast_settle and fast_settle_corners, figure fast_settle.settle_us: the output level (one-period average) within 5 mV of its final value 1 us after settle falls on a rising zero crossing of the bench's 1 MHz tone. The overview, with the two bounds on the figure, is in the fast-settling attempts.

A release on a rising zero crossing leaves, at every shunted coupling, a level step of its tone amplitude times its corner over the tone frequency, and all the steps add at the output with one sign. The split tried here lowers the sum of the corners in the signal path at code 15 where the plain gain change allows it. It was explored first in a scratch deck of ideal high-passes and gains (not committed), with the tone, the 3 us hold and the shunts of the bench and the corners of the model bench's block runs. That deck reproduces the transistor level to within 0.3 mV.

| Split (resistors against today's) | Sum of corners at tt (kHz) | Level 1 us after the release, ideal (mV) | Level, transistors, tt (mV) | settle_us, transistors, tt |
|---|---|---|---|---|
| today | 225 | 6.95 | 7.28 | 1.43 |
| S8a 4 times | 204 | 6.70 | 6.66 | 1.33 |
| S8a 4 times, pga_couple2 and pga_couple1 2 times | 148 | 5.98 | 5.83 | 1.29 |
| every coupling 2 times | 112 | 4.99 | | |
| every coupling 2.5 times | 90 | 3.95 | | |

The level hardly follows the sum, because the steps decay at a rate that is set by the same corners: with larger corners the step is larger but has mostly gone by the end of the first period. A third off the sum takes only 1.4 mV off the level, and the row needs the sum halved. The plain gain change cannot afford that. In the linear model of the step-error attempts, doubling every time constant behind S8a raises the worst gain_step settling from 21.7 to 43 us, and doubling only those of pga_couple2 and pga_couple1 gives 43 us, which the transistors confirmed with 43.5 us in slow_cold sample 3. S8a's coupling is the only one whose corner the gain change does not see, because it carries only the input's common mode, so the split that was carried to the benches lengthens S8a's coupling alone, to four times its resistance (3.5 MOhm a side, 5.9 pF), on scratch copies of the run folders of the design with the wider muxes.

| Figure | Design with the wider muxes | S8a's coupling 4 times longer |
|---|---|---|
| fast_settle_corners, tt (us) | 1.43 | 1.33 |
| fast_settle_corners, slow_cold without mismatch (us) | 1.44 | 1.26 |
| fast_settle, slow_cold, 10 samples (us) | 0.70 to 1.74, 9 above 1 us | 0.66 to 1.50, 7 above 1 us |
| capture at a peak release, slow_cold, worst sample (mV) | 26.0 | 27.5 |
| gain_step_settle, slow_cold, 10 samples (us) | 6.2 to 30.7 | 7.9 to 31.6 |

The row is missed. The split shortens the settling of most samples by 0.1 to 0.46 us and brings samples 5 and 8 within 1 us, but seven samples and the corners without mismatch stay above it, and the capture at a peak release grows. The figures are from `signoff sim signoff/cerastep.toml fast_settle --corner tt --samples 0`, `fast_settle --corner slow_cold --samples 10` and `gain_step --corner slow_cold --samples 10` on commit 5e58724 (extracted pga_cell, pga_mux and pga_couple), and for the split from the same decks with S8a's coupling resistors lengthened, which keeps every sample's mismatch draw. The longer coupling was not adopted, because it misses the row and would give S8a a coupling of its own for no row.
