# Operating points that needed ngspice's transient fallback

The whole-circuit benches start every analysis from an operating point of the full chain with its bias, step DAC and mapped control logic.

## Symptom

In the tt sweep, one point (code 10, step word 7) failed direct Newton iteration, dynamic and true gmin stepping and source stepping, and ngspice fell back to its transient operating point, which signoff notes. Once the pd and settle pins were added, the power bench at tt fell back as well (`signoff sim signoff/cerastep.toml power --corner tt`), and its figure moved from 5.66 mW to 5.62 mW. The same deck, run alone at its operating point, fell back or converged by gmin stepping from one node set to the next, with no pattern that a node set explained.

## Cause

The benches used the KLU solver. With the same deck and node sets, each operating point that fell back under KLU converged by dynamic gmin stepping under ngspice's default sparse solver (Sparse 1.3). Two sweeps at tt, run side by side on the schematic couplings, gave no fallback under Sparse 1.3 and gain figures that differ from KLU's by up to 0.006 dB (range at step word 7, 44.446 against 44.440 dB), so KLU also left some points converged to a slightly different solution. The two loop nodes that decide the iteration, the constant-gm core's pMOS cascode gate and the DAC loop's pass gate, still start from 0 V without a node set.

## Fix

Every bench now uses the default solver. On the same machine and load the tt sweep took 204 s with it and 219 s with KLU, and a transient bench (fast_settle at tt) 57 s against 68 s, so nothing is lost. benches/dut.spice gives the two loop nodes a node set a fixed drop below vdd (0.91 V and 1.07 V), which both hold within 0.1 V at every corner. The sign-off run's log shows no transient fallback.
