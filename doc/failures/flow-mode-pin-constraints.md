# Bounds on the mode pins lost to the output delays

## Cause

The first constraints for pd and settle gave them an unclocked input delay of 0 ns with
`set_max_delay 30` and `set_min_delay 0` from both pins. OpenSTA (run on the mapped netlist with the
ss_100C_1v60 Liberty) then subtracted the 30 ns output delay that the enables carry against load from
the 30 ns bound, which left a required time of -0.5 ns and a setup slack of -34.8 ns on pd to en[0]. It
also listed pd_out, pd_out_n, settle_out and settle_out_n as unconstrained endpoints, so check_setup
failed and the flow script would have refused the report.

## Fix

flow/cerastep_ctrl.sdc launches pd and settle from a virtual clock (mode) at the word rate, with the
words' input delays (5 ns to 40 ns) and output delays (30 ns) added on the enables and the four mode
outputs. The clock group of mode is asynchronous to load. Every path from a mode pin to an output is then
held to 30 ns, no path is timed between the two clocks, and check_setup is clean. The routed design
reports the mode group as its own path group.
