# Step DAC loop phase margin

With a 2 pF Miller capacitor from the pass device gate to the top of RREF and an 8 kOhm zero resistor, the voltage-to-current loop crossed over at 3 to 4.5 MHz with 36 to 53 degrees of phase margin. The cascoded mirrors of dac_amp put poles between 5 and 10 MHz, close to the crossover. The Miller capacitor is now about 6 pF and the zero resistor 11.5 kOhm, which moves the crossover to 1.2 to 1.9 MHz and gives 74 degrees or more at the four corners.
