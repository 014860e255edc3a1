# Coupling resistors load the driving cell

Above the coupling corner the series capacitor is a short, so each coupling's bias resistor loads
whatever drives the section input. Every coupling stays on its section input in both states, and
the bypass switches join the inputs of all bypassed sections. The last cell of the first enabled
section therefore drives the resistors of every coupling behind it, in parallel. With the scaled
resistors (884, 884, 442 and 221 kOhm) and a cell output resistance near 1 kOhm, the chain loss
depends on the code, and the 1 to 2 step came out 0.04 dB short in a four-cell section run.

Giving every section coupling the same 884 kOhm removed most of that loss, but it made the time
constants of the two- and one-cell couplings 10 and 21 us at tt. The gain_step bench then showed
the output settling in 18 to 47 us after a 0 to 15 change at slow_cold with mismatch (10 samples),
because the offset step that S4 and S2 put on those couplings decays slowly.

The scaled resistors were put back, so every coupling has an RC near 5 us. At slow_cold with
mismatch the settling fell to 12 to 31 us. The cost was measured with the sweep and mismatch
benches at slow_cold: the worst step error of the nominal sweep rose from 0.049 to 0.117 dB, and
the worst step error of the 30 mismatch samples from 0.325 to 0.391 dB against the 0.5 dB limit.
