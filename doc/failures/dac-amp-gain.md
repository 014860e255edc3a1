# Step DAC amplifier gain at the corners

The first dac_amp was a current-mirror amplifier with plain lvt pMOS mirrors and an nMOS output mirror. The pass device gate, which is the amplifier output, has to sit at vdd minus the Vsg of a pfet_01v8, so it moves from 0.46 V at slow_cold to 1.04 V at fast_hot, while the mirrors balance near 0.7 V. The output devices then ran 0.3 V away from their diodes, and the finite output resistance showed up as an error at the top of RREF of -0.68 mV at slow_cold and +0.82 mV at fast_hot, close to the 1 mV row. Longer mirror devices (L of 8 and 16 um) did not help, because the output conductance of the kit's long devices levels off.

Both mirrors now have self-biased lvt cascodes (a weak mirror device under a wide cascode whose gate is the diode node). The mirror devices keep equal drain voltages whatever the output does, and the output still reaches 0.4 V because the nMOS cascodes are lvt. The error is 0.24 mV or less at every corner.
