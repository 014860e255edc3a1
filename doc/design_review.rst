Design review
=============

The plan was reviewed by hand calculation before any circuit was drawn. Each finding below
gives the case that failed, how serious it was, what the design does about it and the run that
shows it. Bench names refer to the sign-off configuration (``signoff/cerastep.toml``), and a run
is reproduced with ``make BENCH CORNER=...``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An nMOS sink under R_ref needs its gate near 2.0 V to hold vref across R_ref, so the
       voltage-to-current loop rails and I_dac follows the supply.
     - serious
     - dac_amp drives a pfet_01v8 pass device from vdd into R_ref. Its current is mirrored into a
       cascoded sink under the string.
     - loop bench, rows dac_loop_regulation (top of R_ref within 1 mV of vref), dac_amp_headroom
       (0.2 V from either rail) and dac_loop_stability; range_typical and range_corners
   * - 2
     - Uncascoded sinks under the string see the whole supply change on their drains, so dV and
       the range follow vdd by several dB at code 15.
     - serious
     - Every sink at the string bottom is cascoded.
     - step_dac bench, row dac_supply (dV within 1 mV from 1.62 to 1.98 V); range_corners
   * - 3
     - Standard-threshold loads leave about 50 mV of overdrive at slow_cold, and the gain formula
       left out the loads' body effect.
     - serious
     - Loads and replica are nfet_01v8_lvt, the input pair runs near weak inversion, and the gain
       is written with the (1 + eta) factor.
     - sweep prints the first cell's tail Vds at code 15 for both step ends; every row at
       slow_cold
   * - 4
     - With the coupling after each mux, bypassed sections put couplings in series, and the loss
       changed with the code.
     - serious
     - Each section's coupling sits at its input and is bypassed with its cells. S2 and S1 carry
       twice and four times the four-cell coupling capacitance so that each enabled cell loses the
       same share. There is no fixed input coupling.
     - sweep at every code (0, 1, 7 and 8 included) at fast_hot, rows linearity and range_corners;
       mismatch_step_error
   * - 5
     - Switching the tail gates at a gain change would load vbn with about 1.6 pF and could stop
       the constant-gm core.
     - serious
     - Tail gates stay on vbn in every code, and a series switch in each tail turns the cell off.
     - startup bench with the real loads on vbn, vcm, vbuf and iptat (row bias_startup);
       gain_step bench, which records vbn, vcn and the output after 0 to 15 and 7 to 8
   * - 6
     - The IM3 budget counted S1 and the buffer alone, but earlier cells add in phase.
     - serious
     - One cell and the buffer are each budgeted at -44 dBc, for -34.5 dBc in the chain, and every
       bench takes maximum gain as code 15 at step word 7.
     - two_tone at code 15, step word 7, every corner (row im3)
   * - 7
     - The mismatch budget left 2.4 sigma at the 7 to 8 step, so a 30-sample run would fail about
       one time in four.
     - serious
     - Cell gain sigma 0.025 dB and section excess 0.03 dB are budgeted, and the loads are sized
       from the kit's threshold mismatch.
     - mismatch bench, 30 samples at slow_cold (rows mismatch_monotonic, mismatch_step_error and
       mismatch_offset)
   * - 8
     - The noise budget was mis-summed, to 12.3 nV/rtHz at the 3 dB end.
     - moderate
     - The budget is 11.3 nV/rtHz at code 15, step word 7, with the input coupling at 6 and the first
       cell at 6.5.
     - noise bench at code 15, step word 7 (row noise), which writes every device's share to
       noise_parts.txt in its run folder
   * - 9
     - Enabling a section steps the next coupling by the section's output offset, and switching
       S8a also steps it by the input common mode less vcm.
     - moderate
     - The input port asks for a common mode within 0.1 V of vcm for gain changes free of a common-mode
       step, and the datasheet states the settling time.
     - gain_step bench at slow_cold with mismatch and at fast_hot, with the input common mode at
       both ends of its range
   * - 10
     - bias_gm's replica needs vcn and step_dac's amplifier needs vbn, but neither was a port.
     - minor
     - Both ports were added.
     - the whole-circuit netlist, which every bench simulates
