# vcn settling through the tap switches

With W=1 L=0.5 pMOS tap switches, vcn settled from step word 0 to step word 7 with a time constant near 580 ns at tt, about 70% more than the string and the decoupling capacitor alone. The switch on-resistance (about 15 kOhm) was in series with the tap. The switches are now W=4 L=0.15, and the decoupling is 13.4 pF, chosen so that the vcn pole stays under 1 MHz at fast_hot (0.92 MHz at step word 0) while a full-range step settles to 1% in 1.73 us at slow_hot.
