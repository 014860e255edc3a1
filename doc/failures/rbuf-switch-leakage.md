# Leakage of the RBUF switch in power-down

The first switch at the top of RBUF was a pfet_01v8 of W=20 and L=0.15, sized for about 170 Ohm at slow_cold. With pd high its gate sits at vdd, and it still leaked 0.83 uA from vdd through RBUF into the pull-down on vbuf at fast_hot. That was 95% of the whole circuit's 0.87 uA in power-down (`signoff sim build/scratch.toml pd_current --corner fast_hot`, schematic, with pd_current added to a copy of signoff/cerastep.toml).

The switch is now W=40 and L=0.5. It leaks under 0.1 pA at fast_hot, the whole circuit draws 0.044 uA there, and its 250 Ohm at tt lowers vbuf by 2.5 mV in normal operation.

The switch was later removed, together with the pull-down on vbuf, because vbuf at vss slowed the bias current's settling after power-down. The followers are now opened at their drains (see the note on the slow bias current after power-down).
