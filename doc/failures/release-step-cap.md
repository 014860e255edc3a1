# Release figures under a coarse time step

The settling benches capped ngspice's time step at 20 ns. A larger cap was tried to cut their run time.

## Symptom

With the step capped at 100 ns, the tt runs (`signoff sim signoff/cerastep.toml fast_settle --corner tt`, and the same for fast_settle_far, extracted pga_cell, pga_mux and pga_couple, the other blocks from their schematics) read settle_us 1.244 us against 1.430 us, and far_us 1.272 us against 1.385 us. Both come from the release on a zero crossing.

## Cause

The one-period average integrates the raw time points by the trapezoidal rule. At 100 ns, ten points a period of the 1 MHz tone, a tone of 45.6 mV leaves up to 0.40 mV in the average, against 0.09 mV at 50 ns and 0.014 mV at 20 ns (the time points of the tt records carrying an ideal tone). Near the end of a release the level falls by a few millivolts a microsecond, so such an error moves the crossing of the 5 mV band by about 0.1 us. The coarser step also moves the simulated release itself.

## Fix

wake_up caps the step at 50 ns, 20 points a tone period, and gain_step, fast_settle and fast_settle_far at 62.5 ns, 16 points a period. Against the 20 ns cap, settle_us of fast_settle moved by 0.06 us at most at tt and in the first two slow_cold samples, far_us by 0.07 us at tt and slow_cold, and settle_us of gain_step by 0.10 us at most at tt and in the first six slow_cold samples (0.06 us at most with a 50 ns cap). The tone-free runs of fast_settle have no tone to resolve and take steps of up to 200 ns, which left their one-period average within 0.03 mV of a 50 ns run in slow_cold sample 2.
