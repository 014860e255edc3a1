# Enable coupling into the gain cell input

Each section of the gain chain is a coupling capacitor pair (pga_couple, about 6 pF a side) followed by gain cells. The input of the first cell behind the capacitors is a high-impedance node, biased only through the 884 kOhm strings. Any charge that lands on it differentially decays with the coupling time constant while the cells after it amplify it. The enable strap en of every cell swings the full supply at a gain change, so it must couple equally to inp and inn.

## Symptom

After a gain change from code 0 to code 15, the output of gain_step (`signoff sim signoff/cerastep.toml gain_step --corner tt`) took 17.8 us to settle within 5 mV with the extracted leaves at tt, against 3.1 us with the schematic leaves. The output carried a DC excursion of about 15 mV that decayed over 20 us.

## Cause

In the drawn pga_cell, the en strap ran on metal 2 at y 22.3, one track above the inn pin and gate track (y 21.5), while inp (y 20.7) lay two tracks away behind inn. The extracted cell gave 1.74 fF from en to inn and only 0.20 fF from en to inp. A 1.5 fF difference times 1.8 V on about 6 pF gives about 0.45 mV differential at the first cell input, which is some 80 mV at the output.

## Fix

The en strap now keeps its row height only at the two cell edges, so that cells, pga_couple and pga_mux still abut. Beside each edge a metal 1 jog crosses both input (or output) tracks and takes en down to a metal 2 strap on the tail switch gate bars, below the input pair. There every M1 finger unit sees the same wiring as an M2 unit, because the pair is common-centroid. Vss shields take the old en track above inn and the track below inp, so that both input tracks have the same neighbours. The output tracks in the pair were moved lower, so that the new en strap sees outp and outn alike. The section's en port is labelled on the en stub at the left edge of the first cell.

Two other changes follow the schematic, in which M3 is now W=72 and M4 and M5 are W=56.56. The vbn strap moved from y 6.0 to y 6.4 to make room for the taller M3, and the finger width is now computed in floating point (72/16 was truncated to 4).

With the cell fixed, the step still took 5.1 us. Runs with only some leaves extracted traced the rest to pga_couple. Its yp drop on metal 4 is about 33 um longer than the yn drop, which gave yp 19.74 fF to vss against 16.33 fF for yn. Unequal capacitance to vss at the high-impedance node turns the common-mode step that a gain change puts on the section input into a differential one. The yn drop now extends 20.5 um below its pin at 7 um width, which gives 19.72 fF and 19.66 fF. In pga_mux, sel_n was moved from one track to three tracks below the yp track, which only partly balances sel_n (see the table) and did not change the settling.

Extracted coupling (`signoff extract signoff/cerastep.toml pga_cell pga_mux pga_couple`), in fF:

| Nets | Before | After |
|---|---|---|
| en to inp, inn | 0.196, 1.735 | 0.318, 0.341 |
| en to outp, outn | 0.162, 0.350 | 0.801, 0.816 |
| vcn to inp, inn | 0.199, 0.254 | 0.198, 0.262 |
| vcn to outp, outn | 4.536, 4.679 | 4.575, 4.728 |
| vbn to inp, inn | 0.156, 0.148 | 0.209, 0.197 |
| vbn to outp, outn | 0.053, 0.045 | 0.097, 0.063 |
| inp to outp, inn to outn | 0.424, 0.212 | 0.194, 0.195 |
| sel to yp, yn (pga_mux) | 1.916, 2.036 | 1.923, 2.036 |
| sel_n to yp, yn (pga_mux) | 2.502, 1.394 | 1.712, 1.371 |
| vss to yp, yn (pga_couple) | 19.741, 16.333 | 19.718, 19.661 |

## Verification

`signoff run signoff/pga_group4.toml` ends in SIGNOFF PASS (DRC, LVS, section gain 11.76 dB and the input_finger fault). The runs below are at tt, from `signoff sim signoff/cerastep.toml BENCH --corner tt --samples 0`, with the leaves named.

| Bench | Leaves | Result |
|---|---|---|
| gain_step | schematic | settle_us 3.17 |
| gain_step | extracted pga_cell only, before the couple change | settle_us 3.18 |
| gain_step | extracted pga_mux and pga_couple only, before the couple change | settle_us 5.27 |
| gain_step | extracted pga_mux only | settle_us 3.19 |
| gain_step | extracted pga_cell, pga_mux and pga_couple | settle_us 3.18 |
| sweep | extracted pga_cell, pga_mux and pga_couple | linearity_db 0.052, range_error_pct 1.37 |
| passband | extracted pga_cell, pga_mux and pga_couple | f_low_khz 74.6, f_high_mhz 38.96 |

The partial runs use copies of signoff/cerastep.toml in which the other leaves have no layout entry. At the high input common mode, where the fault was largest, the step from code 0 to 15 now settles in 3.01 us with all three leaves extracted.

When you change the routing of a net that moves at a gain change (en, vcn, vbn, sel, sel_n), read its coupling to inp and inn from the extracted pga_cell. The two must agree within 0.1 fF. Capacitance from yp and yn of pga_couple to vss must also stay equal, because the 6 pF coupling capacitors divide against it.
