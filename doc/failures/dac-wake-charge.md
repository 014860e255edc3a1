# Slow wake-up of vcn after power-down

With only the pass gate pulled to vdd in power-down, vcn settled to 1% of its final distance from vdd 3.1 us after pd fell at tt and 4.8 us at slow_cold (the pd case of the startup bench, schematic). The bias current settled after 0.85 us at tt and 1.8 us at slow_cold, so the step DAC took most of the time, and at slow_cold vcn was still 85 mV off when settle is released 4 us after pd falls.

The cause is the charge on CC. In power-down, vg sits at vdd and t falls to vss through RREF, so CC holds about 1.6 V, while in operation it holds about -0.8 V (vg near 0.44 V, t at 1.2 V at slow_cold). On wake-up dac_amp has to move that charge with its few microamps of output current. As vg fell, CC also dragged t to -0.67 V, and t took 2.5 us to come back.

RREF now has an nMOS switch at its bottom, and a small pMOS holds t at vdd in power-down, so that CC holds nearly nothing and t never goes below vss. vcn now settles 2.0 us after pd falls at tt, 3.2 us at slow_cold, 2.5 us at slow_hot and 1.3 us at fast_hot. The switch is W=20 and L=0.15 and moves dV at word 7 by 0.03 mV at tt. The loop bench still gives 80.7 degrees of phase margin at tt and 89.0 at slow_cold.
