# Off leakage of the output coupling's settle switch

The settle_pair bench (`make settle-pair`, schematic) holds each coupling's outputs 0.2 V apart around its own bias with settle_n high, and takes the off switch's channel and junction currents. At fast_hot the out_couple switch (pfet_01v8_lvt, W=2 L=0.35) leaked 0.66 nA, against 0.5 nA. Its source and drain sit on vbuf, about 1.55 V there, so the gate at 1.98 V turns it off by only 0.43 V. The switches of the section couplings sit on vcm and leak under 0.01 nA.

The out_couple switch is now L=0.5, which leaks 0.076 nA at fast_hot. Its on-resistance rose from 2.9 to 4.1 kOhm at slow_cold, because the gate still clears vbuf by more than 1.2 V when it is on. The raised corner of out_couple fell from 22.4 to 22.3 times its plain corner.
