# Switching glitch under the default truncation test

A word change kicks the output with a glitch about 20 ns wide as the cells and bypass muxes switch. After the gmin factor of the operating points went from 10 to 3, the gain_step record of a 7 to 8 change at slow_hot, input common mode at vdd - 0.3 V, showed that glitch at 81 mV peak, where the run before had shown 10.5 mV. Its tone-swing figure went from 0 to 1.01 us, because the sliding one-period window held the glitch for a microsecond. The row figure at slow_hot (5.78 us, from the 0 to 15 change) did not move.

Neither peak was the circuit's. The operating point differed only in its last digits, and the time-step control then crossed the glitch in steps of 4 to 5 ns in one run and of 0.6 to 3 ns in the other, both under ngspice's default trtol of 7. A run of the same change to 2.3 us with the step capped at 0.5 ns gave 9.4 mV, which is the glitch itself.

The gain_step deck now sets trtol to 1. The same change then reads 9.5 mV at the glitch and 0 us for the tone swing, the four changes at slow_hot run in 128 s against 131 s, and settle_us at slow_hot moves from 5.78 to 5.75 us. The other benches measure a one-period level average from the release, which the glitch's small area hardly moves, and keep the default.

The same setting also repairs the 0 to 15 changes, whose tone-swing figure had the same weakness. Against runs of the same circuit with the step capped at 20 ns and the default trtol, which the bench used before its cap went to 62.5 ns, the deck with trtol 1 reads within 0.06 us at every corner tried (settle_us 3.13 against 3.15 us at tt, 3.65 against 3.68 us at fast_hot, 5.75 against 5.81 us at slow_hot, 6.16 against 6.21 us in slow_cold sample 4). With the 62.5 ns cap and the default trtol the same runs read 2.71, 3.14, 5.78 and 6.66 us, up to 0.54 us off. The runs are the gain_step records of the clean-clone `.ci/run` on f601ff5 and on 5070e9a and the 20 ns reruns of the f601ff5 decks.
