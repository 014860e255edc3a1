# Fast-settling attempts

Rows fast_settle and fast_settle_corners ask that, after a gain change with settle held 3 us and released on a rising zero crossing of the bench's 1 MHz tone, the output level (one-period average) is within 5 mV of its final value 1 us after settle falls, with the input common mode at vcm. The tone is the gain_step bench's, about 50 mV at the output at code 15. Every figure below is from the fast_settle bench (`signoff sim signoff/cerastep.toml fast_settle --corner C`), schematic couplings, and gives the worse of the two changes, which is always 0 to 15.

## Attempts

Each attempt is kept in a record of its own, which signoff/cerastep.toml names as the rows' out_of_reach records:

| Attempt | Change | settle_us at tt |
|---|---|---|
| 1 | a settle resistor of a tenth of the bias resistor | 7.06 |
| 2 | a slow release of that resistor's switch | 4.41 (3 us ramp) |
| 3 | a full differential shunt, the design now | 1.55 (drawn pair) |
| 4 | a split of the couplings' corners, S8a's coupling four times longer | 1.33 |

## Two bounds that the settle pair cannot move

The figure is the time from the release until the one-period average of the differential output, taken over the period that ends at each instant, stays within 5 mV of its final value. Two parts of it do not depend on the settle pair. Both were checked against the records of the sign-off run on a clean clone of commit 7f5297f (`signoff run signoff/cerastep.toml`, fast_settle bench, extracted pga_cell, pga_mux and pga_couple, record settle_0_0.txt of each corner and sample, the 0 to 15 change released on the zero crossing at 5 us). The tone amplitude A is fitted over the last 3 us of each record.

### The trailing window

While settle is high the shunts hold the tone off the output, so the tone starts afresh at the release. A window that ends t after the release holds only the part of the first period already run, and a sine of amplitude A that starts on its rising zero crossing averages A (1 - cos 2 pi f t) / 2 pi over one period that ends at t. That term peaks at A / pi half a period after the release, and it lies beyond 5 mV wherever 1 - cos 2 pi f t > 2 pi x 5 mV / A. It vanishes once the window holds a whole period.

| Record | A (mV) | Peak A / pi (mV) | Beyond 5 mV, perfect circuit (us after the release) |
|---|---|---|---|
| tt | 45.7 | 14.5 | 0.20 to 0.80 |
| slow_hot | 30.3 | 9.7 | 0.26 to 0.74 |
| fast_hot | 45.1 | 14.4 | 0.20 to 0.80 |
| slow_cold sample 4 | 48.3 | 15.4 | 0.19 to 0.81 |

A perfect circuit therefore reads about 0.8 us with this tone and this window, and leaves 0.2 us of the 1 us row for everything else.

### The tone's own step

Each coupling is a high-pass of corner fc. A sine that starts on its zero crossing at the input of such a high-pass leaves a level step of its amplitude times fc / f, which decays with the coupling's time constant. Every one of the six couplings in the path at code 15 restarts its tone at the release, S8a's included, because during settle each capacitor carries its whole input tone. Referred to the output, every coupling's step is A fc / f with the same sign, so the step at the release is A times the sum of the corners over f. The model bench's block runs of the same sign-off run (params.txt) give that sum:

| Corner | Four-cell couplings (kHz, each) | pga_couple2, pga_couple1 (kHz) | out_couple (kHz) | Sum (kHz) | A x sum / f (mV) |
|---|---|---|---|---|---|
| tt | 27.5 | 56.0, 55.8 | 30.3 | 224.6 | 10.3 |
| slow_cold | 23.1 | 47.0, 46.8 | 25.3 | 188.3 | 9.1 (sample 4) |
| slow_hot | 21.8 | 44.2, 44.0 | 23.7 | 177.3 | 5.4 |
| fast_hot | 33.6 | 68.8, 68.8 | 37.6 | 276.1 | 12.4 |

The records agree once the window term above is taken out of the level. What is left is the step, averaged over the part of the first period already run, and then over whole periods:

| Time after the release (us) | 0.25 | 0.5 | 0.75 | 1.0 | 1.25 | 1.5 | 2.0 |
|---|---|---|---|---|---|---|---|
| tt (mV) | -1.65 | -4.60 | -7.02 | -7.24 | -5.89 | -4.69 | -2.81 |
| fast_hot (mV) | -1.37 | -5.04 | -7.91 | -7.54 | -5.65 | -4.08 | -1.80 |
| slow_hot (mV) | -1.37 | -2.83 | -4.09 | -4.55 | -3.98 | -3.41 | -2.47 |
| slow_cold sample 4 (mV) | -2.59 | -5.22 | -7.46 | -8.33 | -7.19 | -6.09 | -4.27 |

The step has the opposite sign to the window term, so the two partly cancel during the first period, and the level first crosses the band on the far side. Its first-period average, 7.24 mV at tt, is 0.7 of the step at the release, and it falls within 5 mV at 1.43 us. It decays faster than any one coupling's time constant, because the later couplings high-pass the steps of the earlier ones, so it falls through zero near 3.5 us at tt. With the tone removed the same change leaves 0.004 mV (attempt 1), so the settle pair itself clears the offsets.

For the figure to end at the window's 0.8 us, the step's first-period average must stay within 5 mV. Scaling the step alone would ask for the sum of the corners to fall by 31 % at tt, 34 % at fast_hot and 40 % in slow_cold sample 4, where the sample's own residue adds to the step. Attempt 4 showed that the level does not scale so simply, because the step's decay is set by the same corners: a third off the sum took only 1.4 mV off the level at the end of the first period, and the row needs the sum about halved. slow_hot, with the lowest corners and the smallest tone, reads 0.61 us already.

## Why the row stays open

A lower plain corner shrinks the step but lengthens the plain gain change, which gain_step_settle holds within 40 us at slow_cold only because the couplings behind S4 were shortened. With their earlier, longer time constants it read 51.8 us in three of the ten samples, and attempt 4 found that the worst plain settling follows the sum of the corners behind S8a, which is most of the sum that the step follows. A slower release trades the step for a longer excursion (attempt 2). S8a's coupling is the only one whose corner the plain change does not see, and lengthening it alone (attempt 4) leaves seven of the ten samples above 1 us. So with this tone, this window and these couplings, 5 mV within 1 us of a release is out of reach. The pair of attempt 3 stays, and rows fast_settle and fast_settle_corners stay in signoff/pending with the figures below. Row fast_settle_offset, the same changes without the tone, shows what the settle pair itself clears.

In the sign-off run on commit 9f78122 (`make signoff`, extracted pga_cell, pga_mux and pga_couple) fast_settle_corners read 1.55 us at tt, 0.63 us at slow_hot and 1.46 us at fast_hot, and fast_settle 0.68 to 2.42 us over the ten samples at slow_cold. On commit 4963c6c (`.ci/run`) they read 1.43, 0.61 and 1.34 us, and 0.72 to 1.78 us. With the wider bypass muxes and the cheaper benches (`signoff run signoff/cerastep.toml` on the working tree of this change, extracted pga_cell, pga_mux and pga_couple), fast_settle_corners reads 1.39 us at tt, 0.57 us at slow_hot and 1.31 us at fast_hot, and fast_settle 0.70 to 1.70 us over the ten samples at slow_cold, eight of them above 1 us. The tone-free runs read 0 us at every corner and sample: the level never leaves the 5 mV band after the release.
