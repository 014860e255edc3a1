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

Two mode pins serve a receiver that duty-cycles its baseband and runs an AGC loop. pd powers the
analog blocks down, opening every path from vdd to vss, and keeps the latched words, so the gain
returns when pd falls. settle closes a switch across each coupling's two outputs, so that the offset
steps of a gain change are cleared while it is high.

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

Every figure below is from `make signoff`, which runs `signoff run` on signoff/pga_group4.toml and
signoff/cerastep.toml. pga_group4 ends in SIGNOFF PASS, and cerastep in SIGNOFF OPEN, whose only open rows
are the two fast-settling rows below. pga_cell, pga_mux and pga_couple are simulated from
their extracted layout (capacitance only) in every chain position, and every other block from its
schematic. The table gives the typical corner and the worst of tt, slow_cold, slow_hot and fast_hot.
Every corner, the mismatch statistics, the settling transients and the model's parameters are in the
datasheet, [doc/datasheet.md](doc/datasheet.md), which `make datasheet` generates from the same run.
A single figure is reproduced with `make BENCH CORNER=...`, for example `make sweep CORNER=slow_cold`.

The table and the datasheet come from the sign-off run of `.ci/run` (`make check`) on a clean clone
of commit f601ff5, transistor level with the drawn leaves extracted and every other block from its
schematic.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| range error, worse step end (range_typical, range_corners) | 2% at tt, 15% | 1.83% | 9.73% (slow_cold) |
| deviation from the best-fit line (linearity) | 1.0 dB | 0.037 dB | 0.076 dB (fast_hot) |
| step error from the mean step (stretch row) | 0.15 dB | 0.030 dB | 0.110 dB (slow_cold) |
| lower -3 dB point at code 15, step word 7 | 200 kHz or less | 111.2 kHz | 136.9 kHz (fast_hot) |
| upper -3 dB point at code 15, step word 7 | 20 MHz or more | 37.5 MHz | 31.0 MHz (slow_cold) |
| IM3 at 50 mV per tone differential out, 10 and 11 MHz | -30 dBc or less | -39.9 dBc | -32.5 dBc (slow_cold) |
| input-referred noise at 1 MHz, code 15 | 15 nV/rtHz at tt | 11.8 nV/rtHz | 14.2 nV/rtHz (slow_hot, stretch row) |
| power at code 15, buffer included | 9 mW at tt | 5.66 mW | 8.73 mW (fast_hot, stretch row) |
| step DAC loop phase margin | 60 deg or more | 80.7 deg | 73.2 deg (fast_hot) |
| bias start-up, worst of 1 us and 100 us ramps and pd falling | 10 us | 3.51 us | 5.79 us (slow_cold) |
| output settling after a gain change (gain_step_settle) | 40 us | 3.1 us | 30.9 us (slow_cold sample 3, 10 mismatch samples) |
| model against transistors at 1 MHz, every code, both step ends (model_agreement) | 0.3 dB | 0.029 dB | 0.063 dB (fast_hot) |
| supply current with pd high, code 15, output loads in place (pd_current_typical, pd_current_corners) | 1 uA at tt, 10 uA | 3.1 nA | 43.0 nA (fast_hot) |
| gain within 0.2 dB and output level within 5 mV after pd falls (wake_up) | 20 us | 5.4 us | 6.4 us (slow_hot) |
| output level within 5 mV after settle falls on a zero crossing, input common mode at vcm (fast_settle, fast_settle_corners, open) | 1 us | 1.39 us | 1.70 us (slow_cold sample 4, mismatch) |
| the same with the tone removed (fast_settle_offset, fast_settle_offset_corners) | 1 us | 0 us | 0 us (every corner and sample) |
| the same at 0.3 V and vdd - 0.3 V input common mode, zero crossing and peak (fast_settle_far, fast_settle_far_peak) | 40 us | 5.5 us | 6.5 us (slow_cold) |

Mismatch runs at slow_cold, 30 samples with fixed seeds: all 30 monotonic, worst single-step error
0.233 dB (limit 0.5 dB), worst output offset at code 15 2.44 mV (limit 60 mV), worst range error
13.6% (range_mismatch, limit 15%). The 200-sample run of `make mismatch-long` and the blocks'
benches at the crossings of the supply, temperature and passive ranges (`make crossings`) are in
doc/crossings.md.

The control logic has no failed check in the self-checking bench around the model and no unknown
output after reset in the mapped netlist. Routed by the stock flow and timed for a 10 MHz word rate
with a 5% derate, its worst setup slack is 9.39 ns and its worst hold slack 0.27 ns over the slow and
fast corners, with no routing or antenna violation. All five planted faults are caught: the start-up
gate (bias_startup), S2's swapped mux selects (model_agreement), the input-pair finger in the layout
(LVS of pga_group4), the step decoder off by one (logic_bench) and the output buffer's drain switch
driven by pd's complement (pd_current_typical).

The drawn core, `signoff run signoff/pga_group4.toml`, on its extracted netlist:

| Check or row | Limit | Figure |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no error | clean |
| LVS against the section netlist | match | 53 devices and 13 ports match |
| section gain at 1 MHz, step word 7, real bias and DAC, next section as load (section_gain) | 11.4 to 12.6 dB | 11.72 to 11.77 dB over tt, slow_cold and fast_hot |
| area | | 35,740 um2 (413 by 87 um) |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A row or part that is not met
or not built stands in signoff/pending, which `make pending` prints. It holds fast_settle and
fast_settle_corners. With settle released on a zero crossing of a 1 MHz tone, the tone restarts at
every coupling, and each leaves a level step of its amplitude times its corner over 1 MHz, about 10 mV
in all at tt. The one-period average that the rows read also trails the release, so even a perfect
circuit stays beyond 5 mV for 0.8 us. The output level therefore takes about 1.4 us, not 1 us, to
come within 5 mV. Without the tone the same gain changes settle at once (fast_settle_offset). Four
recorded attempts and both bounds are in doc/attempts/fast_settle.md. Release settle during a quiet
input, or allow the time in the table.

![Gain against code at every corner, both step ends](doc/datasheet_gain.png)

![Passband at code 15, step word 7, every corner](doc/datasheet_passband.png)

The plots are drawn by `make datasheet` from the sweep and passband benches of the sign-off run,
with the extracted core leaves.

## Getting started

The project needs the tools of this machine: xschem, Magic, ngspice, Yosys (with read_slang), Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and
the sign-off command `signoff`, which judges every row. A fresh machine also needs Tcl with tcllib and
gnuplot for the datasheet plots (Python with the klayout module draws the layout picture):

```
apt-get install tcl tcllib make patch gnuplot-nox
```

Run the main job, the gain table at the typical corner:

```
make gains
```

Pass the tests (build from source, the script, model and logic tests, the whole sign-off run, the
datasheet from that run, the open items):

```
make check
```

### Placing Cerastep in your own schematic

xschem/cerastep.sym places the amplifier in an xschem schematic. Its netlist line carries the ports in
the order of the subcircuit in spice/cerastep.spice, and the netlist includes that file by its path
from the project root, so run ngspice from there or give it the root in its source path. The blocks
that the subcircuit instantiates come from `make build` (build/netlist, build/ctrl) and spice/. Each
analog leaf has a symbol of its own in xschem/, which `make symbols` writes from the leaf's netlist.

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
| pd | input | power-down, active high. Every section is bypassed and the analog blocks draw no current, and the latched words are kept, so the gain returns when pd falls |
| settle | input | fast recovery, active high. A switch across each coupling's two outputs clears the offset steps of a gain change. Both pins act at once, without a clock |

## Blocks

| Block | Source | Contents |
|---|---|---|
| pga_cell | xschem/pga_cell.sch, layout/pga_cell.tcl | input pair, loads, tail on vbn (180 uA at tt) with a series switch on en |
| pga_mux | xschem/pga_mux.sch, layout/pga_mux.tcl | low-threshold transmission gates (nMOS W=24, pMOS W=48, four fingers each) that pick the cells or the section input, 0.88 kOhm differential at slow_cold |
| pga_couple, pga_couple2, pga_couple1 | xschem/, layout/pga_couple.tcl | 5.9, 11.8 and 23.6 pF a side, 884, 221 and 110 kOhm to vcm, and the settle pair (two 1.9 kOhm halves and a pMOS on settle_n) from yp to yn. pga_couple is drawn, and the two others carry wire estimates taken from its extraction |
| out_couple | xschem/out_couple.sch | couples S1 to the buffer, 884 kOhm to vbuf, with its own settle pair |
| out_buffer | xschem/out_buffer.sch | nfet_01v8_lvt source followers, each in its own p-well on deep n-well with the body on its source, with 200 uA sinks. In power-down a pMOS switch opens both drains |
| bias_gm | xschem/bias_gm.sch | constant-gm core, start-up, vbn, iptat, vbuf and the vcm replica. In power-down the core is held off with its start-up disabled, and vbuf rests at vdd with its sink off |
| step_dac, dac_amp | xschem/ | voltage-to-current loop, cascoded sinks, tap string and switches. In power-down the pass gate and vcn are pulled to vdd and R_ref is opened |
| pga_group4, pga_group2, pga_group1 | spice/ | one section each: coupling, cells and mux |
| pga_group4 layout | layout/pga_group4.tcl | the drawn section: the three leaves abutted, bypass lines on metal 3, ports labelled |
| cerastep | spice/cerastep.spice | the whole circuit with supply-wiring estimates |
| cerastep_ctrl | rtl/cerastep_ctrl.sv | latches and decoder, mapped to sky130_fd_sc_hd by `make ctrl`. pd clears the section enables and keeps the words, and pd and settle pass to the analog blocks with their complements |
| cerastep_model | model/cerastep_model.sv | real-number SystemVerilog model around the RTL of cerastep_ctrl, with its parameters read from a file that the model bench's block runs write. pd holds the outputs at their common mode with every section bypassed, and settle raises each coupling's corner by the ratio that the block runs measure |
| flow | flow/, scripts/flow.tcl | cerastep_ctrl through the stock OpenROAD flow on sky130hd, load timed as the latch enable at 10 MHz |

## Make targets

| Target | Run |
|---|---|
| `make build` | netlists every xschem leaf, draws the core and synthesises the control logic |
| `make layout` | draws pga_cell, pga_mux, pga_couple and pga_group4 in Magic into build/layout |
| `make layout-png` | the picture of the drawn core, doc/pga_group4.png |
| `make gains` | the gain table at the typical corner |
| `make BENCH CORNER=C` | one bench at one corner: sweep, range, mismatch, passband, two_tone, noise, power, gain_step, startup, loop, step_dac, model, pd_current, wake_up, fast_settle, fast_settle_far |
| `make settle-pair` | each coupling's corner with settle open and closed at slow_cold and the settle switch's leakage at fast_hot, schematic |
| `make im3-split CORNER=C` | IM3 of the last sections, the S1 mux and the buffer, each levelled to 50 mV per tone |
| `make crossings` | the blocks' shortest benches at the crossings of the ranges, written to doc/crossings.md |
| `make mismatch-long` | the mismatch bench with 200 samples at slow_cold, written to doc/crossings.md |
| `make model CORNER=C` | the model's block runs, its Icarus sweep and the whole circuit at step words 0 and 7, and the model's worst error |
| `make logic` | the self-checking bench around the model and the reset test of the mapped logic |
| `make flow` | cerastep_ctrl through the stock OpenROAD flow, slack at the slow and fast corners and violations |
| `make symbols` | the xschem symbols of the analog leaves and of cerastep, from their subcircuit port lines |
| `make test` | tests of the measurement, model, logic, datasheet and symbol scripts, of the logic netlist in ngspice, and of the cerastep symbol in a netlisted schematic |
| `make signoff` | the whole sign-off run of both configurations |
| `make model-sweep` | the model at every code and step word from 1 kHz to 1 GHz, with each corner's parameters from the sign-off run, into build/model_sweep |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run and the model sweep |
| `make check` | build, test, sign-off, the datasheet and the open items, as CI runs it |

Design notes are in doc/: the review of the plan, of the first cut and of the modes plan
(design_review.rst), the crossings and the long mismatch run (crossings.md), the recorded attempts at
IM3, at the model's agreement and at fast settling (attempts/) and one note for each design failure met
so far (failures/).
