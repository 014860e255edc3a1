# Bias core current against the supply

The first constant-gm core had L=2 lvt mirrors with L=1 cascodes and an L=0.5 nMOS cascode. Its copy to the step DAC rose 0.95% from 1.62 to 1.98 V, which alone would move dV by about 1.5 mV, beyond the step_dac row. The cascodes had too little gain, and the mirror devices sat at 0.2 V, near the edge of saturation, so a few millivolts at their drains changed the mirror ratio.

The mirrors are now L=4 with L=2 cascodes, the nMOS cascode is L=1, and RC sets 0.25 V of extra drain voltage for the mirror devices. The copy moves 0.2 to 0.25% over the supply range, and dV moves 0.46 mV or less at every corner. Note that raising RA for more M2 headroom at slow_cold pushed the M3 cascode out of saturation at fast_hot and 1.62 V, so RA is a compromise between the two corners.
