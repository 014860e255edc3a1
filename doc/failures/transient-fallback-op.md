# Operating points that needed ngspice's transient fallback

The whole-circuit benches start every analysis from an operating point of the full chain with its bias, step DAC and mapped control logic.

## Symptom

In the tt sweep, one point (code 10, step word 7) failed direct Newton iteration, dynamic and true gmin stepping and source stepping, and ngspice fell back to its transient operating point, which signoff notes. Once the pd and settle pins were added, the power bench at tt fell back as well (`signoff sim signoff/cerastep.toml power --corner tt`), and its figure moved from 5.66 mW to 5.62 mW, so a fallback point is not only slow but can be off.

## Cause

Both loops with a zero-current state, the constant-gm core and the DAC's voltage-to-current loop, started from 0 V, and with the KLU solver the gmin and source stepping from there sometimes failed. The same deck at its operating point converged or fell back depending on which nodes were set, and under ngspice's default solver (Sparse 1.3) it converged every time, but a tt sweep then took 2.4 times as long.

## Fix

benches/dut.spice sets the constant-gm core's pMOS cascode gate and the DAC loop's pass gate a fixed drop below vdd (0.91 V and 1.07 V, their levels at tt), which is close enough at every corner for gmin stepping to finish. The benches keep KLU. With the node set the tt sweep converged at all 39 points without a fallback (89.6 s) and the power bench converged by gmin stepping. The sign-off run's logs are searched for the fallback before a landing.
