# Fast settling, attempt 2: a slow release

Row fast_settle and fast_settle_corners, figure fast_settle.settle_us: the output level (one-period average) within 5 mV of its final value 1 us after settle falls on a rising zero crossing of the bench's 1 MHz tone. The overview, with the two bounds on the figure, is in the fast-settling attempts.

The same pair, with its gate line driven by a linear ramp from 0 V to vdd instead of the logic edge (an ideal source on a scratch copy of the top level, not committed).

| Ramp | 1 us | 3 us |
|---|---|---|
| settle_us at tt, zero crossing | 7.73 | 4.41 |

The switch's resistance changes by decades over 0.2 V of its gate, so the corner still crosses the tone band within about 0.3 us of the ramp and leaves a level excursion of about 27 mV. A release slow enough to be adiabatic at 100 kHz would need several microseconds in that band alone.
