# Cell IM3 at slow_cold

The gain cells set the chain's IM3. The S1 mux, out_couple and the output followers add products more than 85 dB below the tones, and every cell adds its own products in phase with those of the cells ahead of it. Each cell compresses: the input pair's compression is cancelled only by the exponential share of the load (M4, M5), and the saturated loads (M6, M7) leave a residue that falls as their overdrive rises.

## Cause

The tail current is a copy of the constant-gm core's current, which rises with absolute temperature. At slow_cold the tail of a cell carries 105 uA, against 146 uA at slow_hot on the same process corner and 153 uA at tt (operating point of one cell with the real bias and step DAC). With less current the saturated loads run at a low overdrive and carry about 80% of the load current at the 3 dB end (70% at tt). The residue then grows, on top of the larger swing against nVT that any cell sees at -40 C.

An earlier estimate gave -43.6 dBc for one cell at S1's level. In the chain the S1 cell gave -37.2 dBc at its real bias, so the fifteen cells reached -30.2 dBc at 50 mV per tone, against the -37.6 dBc that the estimate summed. A second loss made it worse. The followers lost 16% of the swing to body effect (gain 0.84 at 10 MHz into 2 pF and 10 kOhm), so the cells had to swing 59.7 mV per tone for 50 mV out, and IM3 grows 2 dB for every dB of swing.

You can see the split at any corner with `make im3-split CORNER=slow_cold`. The bench levels four chains to 50 mV per tone at their outputs, so each block runs at the level that it sees at code 15.

| Node at slow_cold, schematic | Before | After |
|---|---|---|
| S1 cell output, S1 section alone | -37.2 dBc at 59.8 mV | -41.0 dBc at 52.4 mV |
| S1 output with S2 ahead of it | -32.2 dBc | -35.8 dBc |
| S1 mux output, mux alone | -91.0 dBc | -97.1 dBc |
| Buffer output, out_couple and buffer alone | -91.6 dBc | -96.9 dBc |

## Fix

The followers (out_buffer M1, M2) now sit in their own p-well on deep n-well with the body on the source. Their gain at 10 MHz rose from 0.84 to 0.96, so the cells swing 13% less for the same output. The followers and their sinks are twice as wide (W=80 and 200 uA), and the p-well junction is modelled as 60 fF from each output to vdd. Note that the kit's pw2dn diode model returns quantised currents near 15 uA in ngspice at this size and must not be used in its place.

The tail of each cell (pga_cell M3) is 18 vbn units (W=72) instead of 16, which raises the saturated loads' overdrive at every corner. M4 and M5 are 1% wider (W=56.56, fingers of 7.07 um) to hold the 2 dB end at tt, because the extra current raises the gain there more than at the 3 dB end.

A larger tail current or a weaker M6 gives more IM3 margin, but each moves the step at tt by 0.1 to 0.2 dB per cell, and the step DAC is tuned for the present cell. A tail current that falls less at the cold end would act on the cause directly, but it would change how the step tracks temperature, so the step DAC would have to be retuned with it.

Results of `signoff sim signoff/cerastep.toml two_tone --schematic --corner C` after the fix:

| Corner | IM3 | Tone |
|---|---|---|
| tt | -41.1 dBc | 49.99 mV |
| slow_cold | -33.5 dBc | 49.96 mV |
| slow_hot | -41.4 dBc | 49.98 mV |
| fast_hot | -47.5 dBc | 50.00 mV |
