# Latch clear folded into the gate

## Cause

When cerastep_ctrl was first elaborated with read_slang, Yosys received each word latch as a plain
transparent latch whose gate was `load | !rst_n` and whose data was `rst_n ? word : 0`. The mapped netlist
therefore had no asynchronous clear. When rst_n rises while load is low, the gate closes at the same moment
as the data changes from 0 to the input word, so the latch can capture the word instead of 0. abc also
picked sky130_fd_sc_hd__lpflow_inputisolatch_1, a power-gating cell, for the latches.

## Fix

scripts/ctrl_synth.tcl still checks the source with read_slang, but elaborates it with Yosys's built-in
reader (`read_verilog -sv`), which keeps the clear as the latch's own reset. dfflibmap then maps every
latch to sky130_fd_sc_hd__dlrtp_1, and the lpflow cells are excluded from mapping. The script asserts that
no internal cell is left unmapped.

Note that in Yosys's Tcl mode `check -assert` reports every net driven by a kit cell as undriven unless
the liberty file is read first with `read_liberty -lib`, which the script does.
