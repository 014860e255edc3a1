# Cell IM3 at slow_cold

With two tones of 42 mV each (differential) at 10 and 11 MHz, the cell at the 3 dB end gives -47.5 dBc at tt, -49.0 dBc at slow_hot and fast_hot, and -43.6 dBc at slow_cold, 0.4 dB short of the -44 dBc budget. The input pair runs at a gm/I of 24 per volt at -40 C, and its compression is cancelled only by the exponential share of the load (M4, M5), so the residue grows with the share carried by the saturated devices (M6, M7).

A higher overdrive in M6 and M7 raises the sub-threshold share at the same gain and improves IM3 (W/L of 1.0 gave -46.9 dBc), but it lowers the output common mode at slow_cold below 0.80 V. Making M4 and M5 deeper in weak inversion raised the gain's sensitivity to their threshold mismatch without helping IM3. The drawn sizes (M6 W/L of 1.15) hold the output common mode at 0.807 V and accept the 0.4 dB shortfall. The chain IM3 row keeps its margin, since -43.6 dBc per cell gives about -37.6 dBc for the cells at the 3 dB end.
