# Fast-settling attempts

Rows fast_settle and fast_settle_corners ask that, after a gain change with settle held 3 us and released on a rising zero crossing of the bench's 1 MHz tone, the output level (one-period average) is within 5 mV of its final value 1 us after settle falls, with the input common mode at vcm. The tone is the gain_step bench's, about 50 mV at the output at code 15. Every figure below is from the fast_settle bench (`signoff sim signoff/cerastep.toml fast_settle --corner C`), schematic couplings, and gives the worse of the two changes, which is always 0 to 15.

## Attempt 1: a settle resistor of a tenth of the bias resistor

Each coupling got two res_high_po halves of R_coupling / 22 (W=0.35) with a pfet_01v8_lvt between them, its n-well on vb, so that the differential corner rose about 22 times (29 to 637 kHz for the four-cell coupling at tt, from the model bench's block runs).

| Corner | tt |
|---|---|
| settle_us, zero crossing | 7.06 |
| level step across the release, zero crossing (mV) | 7.17 |
| level step across the release, peak (mV) | 47.5 |

The step does not come from the offsets: with the tone removed the same change left 0.004 mV. The raised corner sits under the tone, so during settle each capacitor carries 57 % of its input tone, 55 degrees from it, and a release on the input's zero crossing keeps about half the tone's amplitude at S8a, 44 dB ahead of the output.

## Attempt 2: a slow release

The same pair, with its gate line driven by a linear ramp from 0 V to vdd instead of the logic edge (an ideal source on a scratch copy of the top level, not committed).

| Ramp | 1 us | 3 us |
|---|---|---|
| settle_us at tt, zero crossing | 7.73 | 4.41 |

The switch's resistance changes by decades over 0.2 V of its gate, so the corner still crosses the tone band within about 0.3 us of the ramp and leaves a level excursion of about 27 mV. A release slow enough to be adiabatic at 100 kHz would need several microseconds in that band alone.

## Attempt 3: a full differential shunt

The halves shrank until each capacitor follows its input during settle. Every variant gave nearly the same step, so the settle figure no longer depends on the pair:

| Halves | Switch (section couplings) | settle_us at tt | settle_us at slow_cold | step, zero crossing, tt (mV) |
|---|---|---|---|---|
| W=0.35 L=1 | W=20 | 1.62 | | 6.0 |
| W=0.35 L=0.5 | W=40 | 1.53 | 1.30 | 5.98 |
| W=2.85 L=0.5 (200 Ohm) | W=40 | 1.36 | 1.10 | 5.79 |
| W=0.35 L=1 (1.9 kOhm), drawn | W=20 | 1.55 | | 5.9 |

The last line is the design now: L=1 is the shortest half that the drawn pair passes DRC with, and W=40 loaded the cell inputs enough to raise the tt range error to 1.86 % without settling any faster. With the wide halves, a probe of S8a's coupling output showed 3.6 uV left there at the release, 0.6 mV at the output, and the step at the output hardly moved, so the shunt is no longer the cause.

The rest is set by the plain corners. Every coupling behind S8a sees its tone start at the release, and a tone that starts abruptly on a high-pass of corner fc leaves a level step of its amplitude times fc / f. At 30 kHz and 1 MHz that is 3 % of each coupling's input tone, about 1.5 mV at the output from each of the four-cell couplings and from out_couple, some 6 mV in all, decaying with the plain time constants.

## Why the row stays open

A lower plain corner would shrink the step but lengthen the plain gain change, which gain_step_settle holds at 21.8 us of 40 at slow_cold only because the couplings behind S4 were shortened. With their earlier, longer time constants it read 51.8 us in three of the ten samples. A slower release trades the step for a longer excursion (attempt 2). So with this tone and these couplings, 5 mV within 1 us of a release is out of reach, and the best figures are those of attempt 3. The rows stay in signoff/pending. In the sign-off run on commit 9f78122 (`make signoff`, extracted pga_cell, pga_mux and pga_couple) fast_settle_corners read 1.55 us at tt, 0.63 us at slow_hot and 1.46 us at fast_hot, and fast_settle read 0.68 to 2.42 us over the ten mismatch samples at slow_cold, seven of them above 1 us.

After the couplings behind S4 got shorter time constants and the follower drains got their power-down switch, the sign-off run of `.ci/run` on commit 4963c6c (schematic couplings behind S4, extracted pga_cell, pga_mux and pga_couple) read 1.43 us at tt, 0.61 us at slow_hot and 1.34 us at fast_hot for fast_settle_corners, and 0.72 to 1.78 us over the ten mismatch samples at slow_cold for fast_settle, nine of them above 1 us.
