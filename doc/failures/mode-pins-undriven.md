# Mode pins left undriven in the model and the netlist test

## Cause

When pd and settle were added to cerastep_ctrl, the model's instance of the control block and the
ngspice test of the mapped netlist (tests/ctrl_netlist.tcl) still drove only the words, load and rst_n.
In Icarus the open pd input is Z, so every enable came out X, the model treated every section as
bypassed and the known-answer test of tests/test_model.tcl failed. In ngspice the floating pd input
held every enable low, so the 14 of the 18 phases of the netlist test that expect an enable high failed.

## Fix

The model now takes pd and settle as ports, passes them to cerastep_ctrl and reads pd_out and
settle_out back, as the analog blocks do. It reports no gain and holds its outputs at their common mode
while either mode output is X or Z. The netlist test drives both pins through 1 kOhm with 1 ns edges and
checks the four mode outputs in every phase.
