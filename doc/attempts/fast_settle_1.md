# Fast settling, attempt 1: a settle resistor of a tenth of the bias resistor

Row fast_settle and fast_settle_corners, figure fast_settle.settle_us: the output level (one-period average) within 5 mV of its final value 1 us after settle falls on a rising zero crossing of the bench's 1 MHz tone. The overview, with the two bounds on the figure, is in the fast-settling attempts.

Each coupling got two res_high_po halves of R_coupling / 22 (W=0.35) with a pfet_01v8_lvt between them, its n-well on vb, so that the differential corner rose about 22 times (29 to 637 kHz for the four-cell coupling at tt, from the model bench's block runs).

| Corner | tt |
|---|---|
| settle_us, zero crossing | 7.06 |
| level step across the release, zero crossing (mV) | 7.17 |
| level step across the release, peak (mV) | 47.5 |

The step does not come from the offsets: with the tone removed the same change left 0.004 mV. The raised corner sits under the tone, so during settle each capacitor carries 57 % of its input tone, 55 degrees from it, and a release on the input's zero crossing keeps about half the tone's amplitude at S8a, 44 dB ahead of the output.
