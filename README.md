# Cerastep

Cerastep is a programmable-gain amplifier for the analog baseband of a software-defined radio
receiver, on SKY130 from a 1.62 to 1.98 V supply. A 4-bit gain word gives sixteen dB-linear codes,
and a 3-bit step word sets the step from 2 dB to 3 dB, for a range of 30 to 45 dB with more than
20 MHz of bandwidth.

The gain cell is nMOS only. Its nfet_01v8_lvt input pair is loaded on each side by a sub-threshold
device whose gate sits at vcn and a saturated device whose gate sits at vtop. Lowering vcn moves
current from the sub-threshold load to the saturated one and raises the gain, so dV = vtop - vcn
sets the step. Fifteen identical cells form sections of 4, 4, 4, 2 and 1 cells (the 8-cell group is
two 4-cell sections). Bit k of the gain word enables the group of 2^k cells and powers it up, or
bypasses it and powers it down, so power rises with the code. Each section starts with its own
cap_mim_m3_1 coupling, biased at vcm through res_high_po, and ends in a mux.

The four-cell section pga_group4 is drawn in Magic: four pga_cell with common-centroid input
pairs, one pga_mux and one pga_couple, DRC and LVS clean. Every gain row simulates the extracted
pga_cell, pga_mux and pga_couple in every chain position, and the other blocks as schematics.

![Drawn four-cell section pga_group4, coupling on the left, four cells, mux on the right](doc/pga_group4.png)

The picture is made by `make layout-png` from the GDS that `make layout` writes.

## Block diagram

```
            gain[3]        gain[3]        gain[2]        gain[1]        gain[0]
inp,inn --> S8a (4) -----> S8b (4) -----> S4 (4) ------> S2 (2) ------> S1 (1) --> out_couple --> out_buffer --> outp,outn
            each section: pga_couple* -> pga_cell x N -> pga_mux (bypasses coupling and cells)
bias_gm   : constant-gm core with start-up -> vbn (every tail, buffer sinks, dac_amp), vcm (replica), vbuf, iptat
step_dac  : vref / R_ref + iptat -> res_high_po string hung from vdd -> 8 taps -> vcn, 13 pF to vdd
cerastep_ctrl (sky130_fd_sc_hd): word latches on load, cleared by rst_n -> en, en_n, one-hot sel, sel_n
```

vtop is the top of the step DAC's string, wired to the load gates by a line that carries no cell
current, so that the cells' supply drop does not change dV.

## Results

Every figure below is from `make signoff` (`signoff run signoff/cerastep.toml`), at the corner
named in the column. pga_cell, pga_mux and pga_couple are simulated from their extracted layout
(capacitance only) in every chain position, and every other block from its schematic. A single
figure is reproduced with `make BENCH CORNER=...`, for example `make sweep CORNER=slow_cold`.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| range error, worst step end (range_typical, range_corners) | 2% at tt, 15% | 1.39% | 9.12% | 9.17% | 8.99% |
| deviation from the best-fit line (linearity) | 1.0 dB | 0.051 dB | 0.064 dB | 0.093 dB | 0.085 dB |
| step error from the mean step (stretch row) | 0.15 dB | 0.041 dB | 0.119 dB | 0.061 dB | 0.035 dB |
| lower -3 dB point at code 15, step word 7 | 200 kHz or less | 74.6 kHz | 62.5 kHz | 58.9 kHz | 91.7 kHz |
| upper -3 dB point at code 15, step word 7 | 20 MHz or more | 39.0 MHz | 30.9 MHz | 33.3 MHz | 47.5 MHz |
| IM3 at 50 mV per tone out, 10 and 11 MHz | -30 dBc or less | -40.8 dBc | -33.1 dBc | -40.9 dBc | -47.2 dBc |
| tone level that two_tone reached | 50 mV within 1% | 49.98 mV | 49.95 mV | 49.98 mV | 50.00 mV |
| input-referred noise at 1 MHz, code 15 | 15 nV/rtHz at tt | 11.8 | 10.5 | 14.2 | 13.0 |
| power at code 15, buffer included | 9 mW at tt | 5.66 mW | 3.57 mW | 4.76 mW | 8.73 mW |
| step DAC loop phase margin | 60 deg or more | 80.7 | 89.0 | 81.7 | 73.3 |
| bias start-up, worst of 1 us and 100 us ramps | 10 us | 0.60 us | 1.02 us | 0.79 us | 0.45 us |
| dV change from 1.62 to 1.98 V (dac_supply) | 1 mV | 0.025 mV | 0.021 mV | 0.014 mV | 0.145 mV |
| gain at code 15 against seven equal step words (step_word_error) | 0.5 dB | 0.009 dB | 0.322 dB | 0.014 dB | 0.073 dB |
| output settling after a gain change (gain_step_settle) | 40 us | 3.2 us | see below | 4.2 us | 4.2 us |

Mismatch runs at slow_cold, 30 samples with fixed seeds unless stated:

| Row | Limit | Worst sample |
|---|---|---|
| every sample monotonic (mismatch_monotonic) | all | all 30 monotonic |
| single-step error from the sample's mean step (mismatch_step_error) | 0.5 dB | 0.255 dB |
| differential output offset at code 15 (mismatch_offset) | 60 mV | 2.46 mV |
| range error at both step ends (range_mismatch) | 15% | 12.6% |
| output settling after a gain change, 10 samples (gain_step_settle) | 40 us | 35.7 us |

The 200-sample run of `make mismatch-long` and the blocks' benches at the crossings of the
supply, temperature and passive ranges (`make crossings`) are in doc/crossings.md.

The drawn core, `signoff run signoff/pga_group4.toml`, on its extracted netlist:

| Check or row | Limit | Figure |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no error | clean |
| LVS against the section netlist | match | 50 devices and 12 ports match |
| section gain at 1 MHz, step word 7, real bias and DAC, next section as load (section_gain) | 11.4 to 12.6 dB | 11.75 to 11.80 dB over tt, slow_cold and fast_hot |
| planted fault: one input-pair finger on the other side | caught by LVS | caught |
| area | | 35,300 um2 (407 by 87 um) |

Noise and power bind at tt only; the other corners are printed by stretch rows. A gain change
from code 0 to 15 moves vcn by about 120 mV for 2 us and vbn by about 10%, which the gain_step bench
records. The rows of the real-number model, the logic bench and the control-logic flow are not
built yet and stand in signoff/pending.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The drawn core ends in
SIGNOFF PASS. The whole circuit ends in SIGNOFF OPEN while the parts listed in signoff/pending
are not built. Each open item is printed by `make pending`.

![Gain against code at the typical corner](doc/gain_tt.png)

![Passband at code 15, step word 7, typical corner](doc/passband_tt.png)

The two plots are generated by `make plots` from the sweep and passband benches at tt, with the
extracted core leaves.

## Getting started

The project needs the tools of this machine: xschem, Magic, ngspice, Yosys (with read_slang), Icarus
Verilog, tclsh with tcllib, gnuplot and Python with the klayout module for the plots, the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which judges every row.

Run the main job, the gain table at the typical corner:

```
make gains
```

Pass the tests (build from source, script and logic tests, the whole sign-off run, the open items):

```
make check
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, AC-coupled by the first enabled section. Any common mode from 0.3 V to vdd - 0.3 V is accepted, and one within 0.1 V of vcm (about vdd - 0.8 V) keeps gain changes free of a common-mode step |
| outp, outn | output | each side drives 2 pF and 10 kOhm to vss |
| vref | input | 1.20 V system reference, gate load only |
| gain3 to gain0 | input | gain word, CMOS levels |
| step2 to step0 | input | step word, 0 gives 2 dB and 7 gives 3 dB per code |
| load | input | the word latches are transparent while load is high |
| rst_n | input | asynchronous clear, active low, to gain 0 and step 0 |

## Blocks

| Block | Source | Contents |
|---|---|---|
| pga_cell | xschem/pga_cell.sch, layout/pga_cell.tcl | input pair, loads, tail on vbn (180 uA at tt) with a series switch on en |
| pga_mux | xschem/pga_mux.sch, layout/pga_mux.tcl | low-threshold transmission gates that pick the cells or the section input |
| pga_couple, pga_couple2, pga_couple1 | xschem/, layout/pga_couple.tcl | 5.9, 11.8 and 23.6 pF a side, 884, 442 and 221 kOhm to vcm. pga_couple is drawn, and the two others carry wire estimates taken from its extraction |
| out_couple | xschem/out_couple.sch | couples S1 to the buffer, biased at vbuf |
| out_buffer | xschem/out_buffer.sch | nfet_01v8_lvt source followers, each in its own p-well on deep n-well with the body on its source, with 200 uA sinks |
| bias_gm | xschem/bias_gm.sch | constant-gm core, start-up, vbn, iptat, vbuf and the vcm replica |
| step_dac, dac_amp | xschem/ | voltage-to-current loop, cascoded sinks, tap string and switches |
| pga_group4, pga_group2, pga_group1 | spice/ | one section each: coupling, cells and mux |
| pga_group4 layout | layout/pga_group4.tcl | the drawn section: the three leaves abutted, bypass lines on metal 3, ports labelled |
| cerastep | spice/cerastep.spice | the whole circuit with supply-wiring estimates |
| cerastep_ctrl | rtl/cerastep_ctrl.sv | latches and decoder, mapped to sky130_fd_sc_hd by `make ctrl` |

## Make targets

| Target | Run |
|---|---|
| `make build` | netlists every xschem leaf, draws the core and synthesises the control logic |
| `make layout` | draws pga_cell, pga_mux, pga_couple and pga_group4 in Magic into build/layout |
| `make layout-png` | the picture of the drawn core, doc/pga_group4.png |
| `make gains` | the gain table at the typical corner |
| `make BENCH CORNER=C` | one bench at one corner: sweep, range, mismatch, passband, two_tone, noise, power, gain_step, startup, loop, step_dac |
| `make im3-split CORNER=C` | IM3 of the last sections, the S1 mux and the buffer, each levelled to 50 mV per tone |
| `make crossings` | the blocks' shortest benches at the crossings of the ranges, written to doc/crossings.md |
| `make mismatch-long` | the mismatch bench with 200 samples at slow_cold, written to doc/crossings.md |
| `make test` | tests of the measurement scripts and of the logic netlist in ngspice |
| `make plots` | the datasheet plots in doc/ |
| `make signoff` | the whole sign-off run of both configurations |
| `make check` | build, test, sign-off and the open items, as CI runs it |

Design notes are in doc/: the review of the plan and of the first cut (design_review.rst), the
crossings and the long mismatch run (crossings.md), the recorded IM3 attempts (attempts/) and one
note for each design failure met so far (failures/).
