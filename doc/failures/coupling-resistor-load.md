# Coupling resistors load the driving cell

Above the coupling corner the series capacitor is a short, so each coupling's bias resistor loads whatever drives the section input. Every coupling stays on its section input in both states, and the bypass switches join the inputs of all bypassed sections. The last cell of the first enabled section therefore drives the resistors of every coupling behind it, in parallel. With the scaled resistors first drawn (884, 884, 442 and 221 kOhm, out_couple 884 kOhm) and a cell output resistance near 1 kOhm, the chain loss was about 0.09 dB at codes 8 to 15, 0.07 dB at codes 4 to 7, 0.05 dB at codes 2 and 3 and 0.01 dB at code 1. The 1 to 2 step came out 0.04 dB short, beyond the section excess budget. A four-cell section loaded by a pga_group1 showed it as 0.03 dB less gain in its last cell.

Every section coupling now has the same 884 kOhm, and out_couple has 1.77 MOhm. Only the capacitance scales (5.9, 11.8 and 23.6 pF), which is what keeps the capacitive loss equal per cell. Estimated from the cell output resistance alone, the loss becomes about 0.05 dB at codes 8 to 15, 0.03 dB at codes 4 to 7, 0.015 dB at codes 2 and 3 and 0.005 dB at code 1, so the worst step (7 to 8) is 0.02 dB short. The four-cell section's last cell now loses 0.008 dB. The series resistance of the bypass switches adds to this, and the whole-circuit sweep is what measures it. The cost is a longer time constant in the two- and one-cell couplings (10 and 21 us at tt instead of 5 us), which lengthens the settling of an offset step there.
