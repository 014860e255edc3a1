# Operating points that needed ngspice's transient fallback

The whole-circuit benches start every analysis from an operating point of the full chain with its bias, step DAC and mapped control logic.

## Symptom

In the tt sweep, one point (code 10, step word 7) failed direct Newton iteration, dynamic and true gmin stepping and source stepping, and ngspice fell back to its transient operating point, which signoff notes. Once the pd and settle pins were added, the power bench at tt fell back as well (`signoff sim signoff/cerastep.toml power --corner tt`), and its figure moved from 5.66 mW to 5.62 mW, so a fallback point is not only slow but can be off.

## Cause

Both loops with a zero-current state, the constant-gm core and the DAC's voltage-to-current loop, started from 0 V, and with the KLU solver the gmin and source stepping from there sometimes failed. The same deck at its operating point converged or fell back depending on which nodes were set, and under ngspice's default solver (Sparse 1.3) it converged every time, but a tt sweep then took 2.4 times as long.

## Fix

benches/dut.spice sets the constant-gm core's pMOS cascode gate and the DAC loop's pass gate a fixed drop below vdd (0.91 V and 1.07 V, their levels at tt), which is close enough at every corner for gmin stepping to finish. The benches that step through many operating points (sweep, range, mismatch, passband and the model's decks) keep KLU, with which the node set let the tt sweep converge at all 39 points without a fallback in 89.6 s. The transient benches run on the default solver, which was faster for them (fast_settle at tt 57 s against 68 s). The logs of the sign-off run on commit 9f78122, which used the default solver throughout, hold no transient operating point.
