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

Cases of the second review
--------------------------

Three more cases were worked through the plan by reading alone. Each was then run on the first
cut of the circuit, and each one held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Mismatch in bias_gm and step_dac moves dV, and so every cell's step, together. Each
       sample stays monotonic with a small step error against its own mean step, yet its range
       moves by several percent, and the range rows ran without mismatch.
     - serious
     - The dV mismatch of bias_gm and step_dac together is budgeted at a sigma of 2% of dV (1.7% in 30 samples of the step_dac bench at slow_cold), and
       the DAC's mirrors are long devices for that. A row of the team's own holds the range at both
       step ends over 30 mismatch samples at slow_cold to the corner bar of 15%.
     - sweep bench with 30 samples at slow_cold, row range_mismatch
   * - 12
     - The load gates took vdd from the cells' own supply wire, while vcn hangs from the DAC's vdd.
       Cell current grows with the code, so the wire drop shrinks dV more at high codes and bends
       the gain line. The sweep bench at tt, run on a copy of the top level with 3 Ohm in the cells'
       vdd wire, 1.5 Ohm in their vss wire and the load gates on the cells' vdd, gave 0.38 dB of
       gain deviation and an 8.1% range error.
     - serious
     - The saturated loads and the replica take their gates from vtop, a separate line from the
       top of the string that carries no cell current. The top level carries those pessimistic
       wire resistances as the kit's metal-3 resistors. The same sweep then gave 0.04 dB and 0.73%.
     - every gain row (sweep, mismatch, passband), which runs with the wire resistances in the
       top-level netlist
   * - 13
     - The step words between 0 and 7 were never compared with their promised gain. Equal string
       resistors leave the middle words high, because the sub-threshold current is exponential in
       dV, and swapped taps for words 3 and 4 would pass every row.
     - moderate
     - The string steps shrink from word 0 to word 7, sized from the cell's measured dV for each
       of seven equal steps at tt.
     - sweep bench, which also runs code 15 at every step word: rows step_word_monotonic (gain
       rises with every word) and step_word_error (at most 0.5 dB from seven equal steps)

Findings of the review of the first cut
---------------------------------------

The first cut was run on a clean clone and its benches and run times were read. Each finding
below was fixed at its cause, with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - two_tone set its input from the small-signal gain, so at slow_cold the tones reached
       46.5 mV, not 50 mV, and read -31.3 dBc. Levelled to 50 mV the same deck gave -30.2 dBc
       against a limit of -30. The IM3 split showed that the cells set the figure: at -40 C the
       tail, a copy of the PTAT bias, falls to 105 uA (153 uA at tt), the saturated loads carry
       80% of the current at a low overdrive, and S2 with S1 alone gave -32.2 dBc where the
       budget had summed -37.6 dBc. The followers' body effect (gain 0.84) made the cells swing
       19% more than the output.
     - serious
     - The bench levels each tone by its measured output, in one levelling pass ahead of the
       measured pass, and refuses a figure when a tone ends more than 1% from 50 mV. The
       followers sit in their own p-well on deep n-well with the body on the source (gain
       0.96), at twice the width with 200 uA sinks.
       The cell tail grew from 16 to 18 vbn units (180 uA at tt), and M4 and M5 are 1% wider
       to hold the 2 dB end. Three recorded attempts are kept with their figures.
     - two_tone at every corner (row im3), which prints the tone it reached (tone_mv)
   * - 15
     - CI took 26 min 53 s on 8 cores. The sweep's 34 runs took 7,500 s and range_mismatch, 30
       full sweeps, 6,600 s. Every whole-circuit operating point went through dynamic gmin
       stepping, and every code change re-read the kit's models.
     - serious
     - Two causes were found. Most of the time went to ``reset``, which every ``alterparam``
       needs and which re-reads every model (1.8 s of each 2.2 s step at tt). The benches now
       change the words by altering their sources, run no separate operating point ahead of
       ``ac`` or ``noise``. The tt sweep went from 285 s to 105 s, with the KLU
       solver. range_mismatch has a bench of its own
       (range) with codes 0 and 15 at step words 0 and 7 only. Gmin stepping was traced by
       dropping node sets one by one from a converged solution: two nodes alone decide it, the
       pMOS cascode gate of the constant-gm core and the pass gate of the DAC's
       voltage-to-current loop. Both are nodes of a loop that also has a zero-current state, so
       Newton iterations from 0 V do not converge there. The disabled cells' outputs, which only
       leakage defines, were tested too: the gain chain alone with ideal bias converges at code
       0 with no gmin stepping. A node set of these two nodes took the steps away at tt only,
       since their levels move by 0.3 V over the corners, so the benches keep gmin stepping and
       the circuit is unchanged. One point of the tt sweep (code 10, step word 7) still failed
       gmin and source stepping after the word change and fell back to ngspice's transient
       operating point. The modes work gave the two loop nodes a node set a fixed drop below
       vdd, with which every point converged, and moved the transient benches to the default
       solver (failures/transient-fallback-op.md). A later pass cut the benches' CPU time by
       about half with the same rows, corners and samples. Every whole-circuit and model block
       operating point goes straight to gmin stepping (``.options noopiter``), because the plain
       Newton attempt failed at nearly every point and cost about a fifth of the iterations.
       Code 15's offset and headroom come from the operating point that ``ac`` keeps
       (``keepopinfo``). Every bench but noise saves only the vectors that its scripts read. The
       settling benches cap their steps at 50 or 62.5 ns in place of 20 ns, and two_tone levels
       its tones in one 2 ns pass and measures at 1 ns over 2.25 us, where it took three passes
       of 3 us at 0.5 ns. The failure notes "Release figures under a coarse time step" and
       "Two-tone figures from a window shorter than 2 us" give the figures that bound these
       choices.
     - .ci/run on a clean clone, whose time is recorded with each landing
   * - 16
     - A gain change from 0 to 15 kicks vcn by about 110 mV for 2 us and vbn by about 10 %, and the
       output's level then moves through the cascaded couplings until it settles.
     - moderate
     - No row of the specification covers it. The gain_step bench records both transients, and
       the datasheet will state them with the settling time.
     - gain_step at every corner, 10 mismatch samples at slow_cold (rows gain_step_settle and
       gain_step_settle_corners)

Findings of the review of the modes plan
----------------------------------------

The plan for power-down and fast settling was read against the circuit as built, looking for
faults at mode changes and at the limits. Nothing was simulated in that review. Each serious
finding has a run of the modes work, and the last finding came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - With vbn at vss, RBUF pulls vbuf to vdd, so each follower drives its 10 kOhm load to
       about vdd - 0.55 V (125 uA a side at tt). dac_amp's output holds its last level on about
       9 pF, so the pass device, its copies and the string sink keep about 27 uA.
     - serious
     - In power-down a switch in out_buffer opens both follower drains, and the pass gate is
       pulled to vdd. Every path from vdd to vss is opened, not only the tails. (The first fix
       pulled vbuf to vss, which row 23 replaced.)
     - pd_current at every corner with the output loads in place (rows pd_current_typical and
       pd_current_corners)
   * - 18
     - A shunt from each coupling output to vb makes vcm, which one 11 uA replica device
       drives, absorb the charge of every coupling (106 pF). A 0 to 15 change at an input common
       mode of 0.3 V lifts vcm by about 0.6 V for several microseconds.
     - serious
     - The settle switch sits between yp and yn, between two matched resistor halves, so vb
       carries no extra charge and the common mode keeps its own time constant. A change that
       steps the common mode keeps the plain settling time for it.
     - fast_settle_far at both ends of the input common-mode range (rows fast_settle_far and
       fast_settle_far_peak, 40 us)
   * - 19
     - A 0 to 15 change kicks vcn by up to 160 mV, and vcn recovers with a time constant of up to
       0.38 us, so 1 us after the change about 8 mV of vcn error is left, several dB of gain.
     - serious
     - Settle is held 3 us after a word change and 4 us after pd falls. The benches record vcn.
     - fast_settle (vcn in its records) and wake_up (wake_vcn_us)
   * - 20
     - A shunt holds the input's value when it opens, so a release at the peak of the bench's
       1 MHz tone leaves a step that decays with the couplings' plain time constant, and a
       release on a zero crossing hides it.
     - serious
     - Each case is released on a zero crossing and on the peak, and the datasheet states the
       step left by a release at the peak.
     - fast_settle and fast_settle_far, figure capture_mv
   * - 21
     - The residue budget put 30 uV at S8a's coupling output, but 44.4 dB follow it, so the
       output would see 5 mV from that coupling alone.
     - moderate
     - S8a's coupling 9 uV, and the six couplings together 4 mV at the output.
     - fast_settle over 10 mismatch samples at slow_cold
   * - 22
     - A settle resistor of a tenth of the bias resistor puts the raised corner near 640 kHz,
       under the 1 MHz tone. During settle each coupling's capacitor then carries 57 % of its
       input tone, 55 degrees from it, so a release on a zero crossing left a 7 mV step at tt
       that took 7.1 us to fall within 5 mV.
     - serious
     - The settle pair is a full differential shunt: two 1.9 kOhm halves of res_high_po and a
       W=20 pMOS, so the corner rises several hundred times and the capacitor follows its
       input. What a release leaves is then set by the plain corners: every
       coupling behind S8a sees its tone start afresh, and each adds a level step of its input
       tone times the ratio of its corner to 1 MHz. The six together leave about 6 mV, which
       still takes 1.3 to 1.5 us to fall within 5 mV. The three attempts are kept in
       attempts/fast_settle.md.
     - fast_settle (rows fast_settle and fast_settle_corners, 1 us, open)
   * - 23
     - With vbuf pulled to vss in power-down, out_couple's capacitors hold about 1.7 V away from
       their working charge. After pd falls, that charge passes through the 0.88 MOhm resistors,
       and about 2 uA flows from vbuf for 10 us. The bias supply current settled after 10.13 us at
       slow_cold, against 10 us.
     - serious
     - vbuf rests at vdd in power-down, with its sink off, and a pfet in out_buffer opens the
       follower drains. The pd case settles in 4.68 us at slow_cold.
     - startup, case with pd falling (row bias_startup), and pd_current

Findings of the review of the modes landing
-------------------------------------------

The power-down and fast-settling landing was read with its sign-off records and its CI times. Each
finding below names the run that shows it. No limit, tone or window was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - 24
     - A 1 MHz tone that restarts at a settle release leaves a level step of its output amplitude
       times the sum of the six couplings' corners over 1 MHz, because each coupling is a
       high-pass that sees a sine start on its zero crossing. At tt that is 45.7 mV times
       224.6 kHz, 10.3 mV, whose first-period average reads 7.2 mV and falls within 5 mV 1.43 us
       after the release.
     - serious
     - No circuit fix within the row's tone: the step needs a third less corner in the path,
       which a fourth attempt tried (attempts/fast_settle.md). Row fast_settle_offset holds the
       same gain changes without the tone to 1 us, and the datasheet gives the step at every
       corner.
     - fast_settle at every corner, records settle_0_0.txt of the sign-off run on 7f5297f
       (rows fast_settle, fast_settle_corners, fast_settle_offset, fast_settle_offset_corners)
   * - 25
     - The settling figure is a one-period average that trails the release. A tone that starts
       at the release averages A (1 - cos 2 pi f t) / 2 pi there, 14.5 mV half a period after
       the release at tt, so even a perfect circuit reads 0.80 us against the 1 us row.
     - serious
     - The bound is printed with every run (window_us) and stated in the datasheet. The row,
       its tone and its window stay as they are.
     - fast_settle, figures tone_mv and window_us at every corner and sample
   * - 26
     - The stretch row step_error_stretch read 0.212 dB at slow_cold, code 7 to 8 at step word 0.
       A node-by-node probe showed that at code 8 S8b's last cell drives three bypass muxes in a
       chain, loaded by pga_couple2's and pga_couple1's resistors, and the muxes alone lose
       0.191 dB more than at code 7.
     - moderate
     - Every pga_mux device is twice as wide, which halves the on-resistance, and the drawn
       core grows by 5 um. The couplings keep the time constants that gain_step_settle needs
       (failures/step-error-bypass-load.md, attempts/step_error.md).
     - sweep at every corner (row step_error_stretch), pga_group4 sign-off for the drawn mux
   * - 27
     - CI's sign-off took 26 to 32 minutes on 8 cores, mostly in whole-circuit transients:
       two_tone ran three passes of 3 us at a 0.5 ns step, and the settling benches ran at a
       20 ns step.
     - serious
     - See finding 15 for the bench changes. Every whole-circuit operating point took 600 to
       1,000 Newton iterations of dynamic gmin stepping. The benches now step gmin by a factor
       of 3 rather than 10, with which a slow_cold mismatch sample took 57 s rather than 81 s,
       every figure the same to its printed digit.
       two_tone runs on KLU (181 s to 88 s at tt), and the team's rows are ordered longest run
       first, because signoff starts the runs in the order of the rows. gain_step sets trtol to
       1, since at the default the time step crossed the 20 ns glitch of a word change coarsely
       and the tone-swing figure moved by up to 0.5 us between runs of the same circuit
       (failures/gain-step-switch-glitch.md). Timed on one machine with nothing else running,
       ``signoff run`` of both configurations took 18,958 CPU s on commit 7f5297f and 7,473 CPU s
       on commit f9b9c4b (39 %). The trtol change added about 1 % to gain_step, and a clean
       clone's .ci/run with it took 18 min 48 s on 8 cores.
     - ``signoff run`` of both configurations timed on the same machine before and after, and
       .ci/run on a clean clone
   * - 28
     - The documents did not call the IM3 tones differential, and the datasheet gave no window
       for changing the words and rst_n against load.
     - minor
     - The datasheet gives both, and the README's IM3 row says differential.
     - two_tone; the flow's timing of the words
