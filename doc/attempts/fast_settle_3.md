# Fast settling, attempt 3: a full differential shunt

Row fast_settle and fast_settle_corners, figure fast_settle.settle_us: the output level (one-period average) within 5 mV of its final value 1 us after settle falls on a rising zero crossing of the bench's 1 MHz tone. The overview, with the two bounds on the figure, is in the fast-settling attempts.

The halves shrank until each capacitor follows its input during settle. Every variant gave nearly the same step, so the settle figure no longer depends on the pair:

| Halves | Switch (section couplings) | settle_us at tt | settle_us at slow_cold | step, zero crossing, tt (mV) |
|---|---|---|---|---|
| W=0.35 L=1 | W=20 | 1.62 | | 6.0 |
| W=0.35 L=0.5 | W=40 | 1.53 | 1.30 | 5.98 |
| W=2.85 L=0.5 (200 Ohm) | W=40 | 1.36 | 1.10 | 5.79 |
| W=0.35 L=1 (1.9 kOhm), drawn | W=20 | 1.55 | | 5.9 |

The last line is the design now: L=1 is the shortest half that the drawn pair passes DRC with, and W=40 loaded the cell inputs enough to raise the tt range error to 1.86 % without settling any faster. With the wide halves, a probe of S8a's coupling output showed 3.6 uV left there at the release, 0.6 mV at the output, and the step at the output hardly moved, so the shunt is no longer the cause.

The rest is set by the plain corners, as the section on the two bounds in the fast-settling attempts works out.
