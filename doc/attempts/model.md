# Model agreement attempts

The real-number model (model/cerastep_model.sv) builds the chain from first-order sections: a high-pass coupling at each enabled section's input, a pole per cell, a mux at each section's output, then out_couple and a pole for out_buffer. Every number comes from params.txt, which the `model` command bench writes from block runs at the corner it runs (scripts/model_bench.tcl with the decks benches/model_*.sp). The same bench runs the model in Icarus, simulates the whole circuit at every code at step words 0 and 7, and prints the worst gap as `error_db`. The row model_agreement holds it to 0.3 dB at every corner.

The transistor gain is taken from the input pins to the output pins (`vdb(outp, outn) - vdb(inp, inn)`), since the model's input is `inp - inn`. The 50 Ohm source costs 0.0045 dB at code 0 and would otherwise show as a model error. Every figure below is from `signoff sim` of the model bench at corner C, with the configuration signoff/cerastep.toml plus that bench's entry (what `make model CORNER=C` runs now), with pga_cell, pga_mux and pga_couple extracted from the layout (capacitance only) and every other block from its schematic, as signoff/cerastep.toml sets them up.

## Attempt 1: blocks alone

The cell gain was taken between two cells of a four-cell chain, the mux losses with an enabled section behind the mux, and each coupling's loss into its own first cell. The sum of these block figures was compared at tt, by a Tcl sum of the model's equations, with the gain table of the sweep bench from the last sign-off run.

| Corner | tt |
|---|---|
| worst gap (dB) | 0.459 (step word 0, code 15) |

It missed. The gap grew faster than in proportion to the code at step word 0 and stayed below 0.08 dB at step word 7. A cell run with its ground lifted showed the cause: every enabled cell and the buffer return through the cells' ground wiring (Rvss_cells, 1.48 Ohm at tt), which rises by 4.7 mV at code 15. The tails are biased from vbn against the clean ground, so their current falls, and the gain at step word 0 falls by 6.0 dB per volt of rise (-0.024 dB per cell at code 15). At step word 7 the gain moves by +1.3 dB per volt. The supply wiring of the cells has no such effect (0.0002 dB for a 13 mV drop at fast_hot).

## Attempt 2: ground rise

The cell run measures each step word's gain with the cells' ground lifted by 5 mV, and the supply current of a cell. The buffer run measures the buffer's current and its sensitivity to the same lift, and the wiring line of the top level (copied from spice/cerastep.spice by the script) under a 1 mA test current. The model raises the ground by `ground_ohm x (enabled cells x cell_current_a + buffer_current_a)` and moves each gain by its sensitivity.

| Corner | tt | slow_cold | slow_hot |
|---|---|---|---|
| worst gap (dB) | 0.104 | 0.191 | 0.129 |
| where (word, code) | 7, 8 | 0, 8 | 7, 8 |

It met the row, with 0.11 dB of margin at slow_cold. The gap was 0.05 dB at tt and 0.17 dB at slow_cold already at code 0, where every section is bypassed. A probe of the node gains at tt and code 0 showed that S8a's bypass lost 0.021 dB in the chain against 0.002 dB in the mux run. The bypassed sections' couplings all hang on the bypass path, so each mux drives every coupling behind it up to the first enabled section. The enabled sections lost more than in the block runs too, because the last cell's output resistance (1.4 kOhm at tt) drives the next coupling's input conductance.

## Attempt 3: loading of the chain

The mux run now measures each path's differential resistance from the gain into a 10 kOhm test load, the cell run measures the cell's output resistance from its gain into a 20 kOhm test load, and the coupling run measures each coupling's input conductance at 1 MHz with its first cell on and off. The model walks the chain from out_couple back to the input and sums the conductance behind each node, through every bypassed mux, and divides each section's output by `1 / (1 + R_source x G_behind)`. The chain then gives the same bypass loss at tt and code 0 (0.021 dB for S8a) as the probe.

The Icarus bench also drove the input only every fourth model step at first. The model saw a staircase, which showed as up to 0.025 dB between the time-domain gain and response_db. The input is now updated at every step.

| Corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| error_db (dB) | 0.032 | 0.015 | 0.037 | 0.065 |
| where (word, code) | 0, 15 | 7, 15 | 0, 15 | 0, 15 |
| bench time (s) | 171 | 111 | 98 | 84 |

The bench times are from runs with up to two other benches on the machine. Most of each is the whole-circuit run (32 operating points), and tt is the slowest because four of its points need source stepping. The node sets of the bias core's cascode gate and the DAC loop's pass gate, taken from the bench's own bias run at the same corner, keep the tt chain out of the transient operating point that cost three minutes without them, with the same gains to 0.0012 dB.

The remaining gap is largest at code 15, where the model is low at every corner (by 0.015 to 0.065 dB, at step word 0 except at slow_cold). Its cause was not traced, because the margin to 0.3 dB is 0.23 dB or more. The time-domain gain sits 0.007 dB below response_db at code 15, which is the first-order hold of the 5 ns step over fifteen cells.

## Planted fault

tests/faults/s2_mux_swap.patch swaps S2's mux selects. Applied to a copy of the tree, the parameter file at tt came out identical to that of the clean tree, and the bench printed `error_db` of 41.74 dB at tt (word 0, code 0), 41.67 dB at slow_cold, 41.32 dB at slow_hot and 41.89 dB at fast_hot, with no ngspice error.
