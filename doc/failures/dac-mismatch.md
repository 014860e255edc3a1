# Step DAC current mismatch

A 30-sample mismatch run at slow_cold gave a dV sigma of 8.6 mV at step word 0 and 11.2 mV at step word 7 (5% of dV). The DAC current passed through three minimum-length, near weak-inversion mirrors: the core's M1 (W=4 L=1, also the vbn diode) against M2, the step DAC's iptat diode against its sink, and the reference copy against its sink. Each adds a few percent.

The core now has its own L=4 devices, and vbn comes from a separate W=4 L=1 diode fed by a core copy, so the shared bias convention is kept. The step DAC's diodes and sinks are W=8 L=8, and the pass device and its copies are L=2. The sigma fell to 3.4 mV at word 0 and 4.4 mV at word 7 (2.1%). What remains is mostly the lvt pMOS copies in the core, which run near weak inversion for headroom at 1.62 V.
