Design review
=============

The plan was reviewed against the customer's requirements before any circuit was drawn, and again in a
second reading. Each finding below is a concrete failing case. The table gives its severity, the fix that
the design carries, and the test or run that covers it. Where no run covers a finding yet, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The single-bit loop sees the RC product only through the resonator zeros, so a sinc3-by-64 noise
       measure rises from code 15 on and the search stops at code 15 at every corner.
     - blocks calibration
     - The loop script chooses a flat in-band measure, the calibration input, the record length, the
       rise threshold and the settling discard, and states whether the contrast criterion is met. It is
       not met, so the search now ends at the v1 limit of findings 15 and 21, with no c2.
     - ``make loop`` (table c of the loop tables). The model's calibration row is not built yet.
   * - 2
     - A switched-capacitor resonator follows C and not RC, so its optimum code sits away from the RC
       optimum at the slow and fast corners.
     - risks calibration
     - The resonator is rppd drawn like the input resistors (a divider at v2 and a series resistor).
     - ``resonator`` bench: zero frequency times the square root of RC at every corner; loop table d.
   * - 3
     - The DAC full scale follows the beta multiplier, so 0.8 V overloads at slow_cold.
     - blocks full scale
     - Idac = Vref/Rdac from a current-mode bandgap core whose resistors are drawn like the input resistors.
     - ``dac`` bench: Idac times R at every corner.
   * - 4
     - With the DAC held static, PSRR is set by the supply sensitivity of Idac, about 25 to 35 dB for a
       plain beta multiplier.
     - blocks PSRR
     - The reference holds the supply sensitivity low, and the PSRR figure is the least of the balanced
       and the two static-state figures (second review, case 4).
     - ``psrr`` bench, 16 mismatch samples at every corner; ``dac`` bench prints the sensitivity.
   * - 5
     - The AC benches have no DC operating point: a capacitive integrator railed by 1 mV of offset.
     - blocks four rows
     - Each AC bench adds a DC path in the bench only, balances the DAC by its DC input, seeds the
       common-mode level and checks that the outputs sit within 50 mV of vcm before any figure.
     - ``integrator1``, ``array``, ``psrr``, ``integrator2`` and ``resonator`` benches.
   * - 6
     - The excess loop delay reaches 7.4% of T at slow_cold, and the model took no delay.
     - risks SNDR
     - The comparator clock follows phase 2 by one gate, the loop allows 8%, and the delay is measured.
     - ``delay`` bench at every corner; loop table b.
   * - 7
     - A code change returns switched-out branches with stale charge, which doubles P for the next record.
     - blocks calibration
     - The search discards decimated samples and clears the decimator after every code change. The array
       has no floating plates.
     - Not run yet: the calibration logic and its bench are not built.
   * - 8
     - An array centred on code 8 misses the RC product of fast and cold.
     - minor
     - The nominal RC sits at code 7.
     - ``array`` bench (range rows); the model's crossing runs are not built yet.
   * - 9
     - The application cannot guarantee the calibration input: a live sensor or an open input.
     - risks function
     - Switches tie the input midpoints to vcm, series switches open the virtual grounds, and the DAC's
       calibration cell adds a DC input.
     - ``density`` bench, calibration run with a full-scale input (second review, cases 1 and 3);
       ``calsw`` bench.
   * - 10
     - The CPU estimate was low: three DC inputs in series take 20 to 40 minutes per corner.
     - risks CI time
     - One single-thread ngspice run per DC input, in parallel, with an explicit TMAX.
     - CI log of bench times; seconds per period printed by the ``density`` bench.
   * - 11
     - A plain rppd resonator of 12 to 25 MOhm is 94 to 188 mm long.
     - blocks resonator
     - A divider at v2 and a series rppd of a few hundred kOhm, at the input resistors' width.
     - ``resonator`` bench.
   * - 12
     - The bottom-plate phase opened after phase 1.
     - minor
     - The early phase phi1e falls first, phase 1 about 1 ns later.
     - ``clock`` bench: edge order at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A live full-scale sensor moves the input midpoints through the calibration switches' resistance
       and swamps the noise that the search measures.
     - blocks calibration
     - Series switches at the virtual grounds open during calibration, and a separate 100 kOhm resistor
       from each virtual ground to vcm keeps the integrator's input resistance.
     - ``calisolation`` bench (row ``calibration_isolation``, 102 dB at worst); ``density`` bench,
       calibration run with a full-scale DC input at every corner (row ``calibration_input``, 0.0298 to
       0.0347 FS in the CI run).
   * - 2
     - The model has no OTA output limit, so clipping at fast_hot is invisible to the SNDR and search rows.
     - risks SNDR
     - The model takes each OTA's large-signal transfer from block simulations.
     - Not built yet: listed on the pending list with the model.
   * - 3
     - The calibration cell added Idac/32 to one side only, which is 1.6% of full scale and not 3%, and
       calibration mode was never run on transistors.
     - risks calibration
     - The cell adds Idac/32 in opposite directions on both sides (1/32 of full scale), and a transistor
       run in calibration mode is made at every corner.
     - ``density`` bench (row ``calibration_input``).
   * - 4
     - Averaging the two DAC states removes the DAC's supply error from the PSRR figure.
     - risks PSRR
     - psrr_db is the least of the balanced figure and the two static-state figures.
     - ``psrr`` bench.
   * - 5
     - Forcing the code during a search stores records taken at code_set against other codes.
     - risks function
     - While code_force is high the search is held in reset and the calibration switches and cell are
       off. When it falls, a new search starts and cal_done stays low until it ends.
     - Not built yet: listed on the pending list with the calibration logic.

Review of the first landing
---------------------------

The first cut was read as a designer reads it, from its netlists, its sign-off report and diagnostic
decks built from its own netlists at typical. The calibration search was also worked through with
variants of the loop script.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The modulator deck's own reltol of 1e-3 overrode the header's 1e-4. The time step grew to about
       1 ns before comparator edges that the circuit makes itself, so the StrongARM and latch jumped
       state within one step (4 to 13 false flips per 192 periods at typical), and at slow_cold and
       fast_hot a Newton step across such an edge ended in NaN. The comparator clock also fell only 0.6
       to 1.1 ns before phi1e rose, so the comparator reset while the summer's switches kicked its inputs.
     - blocks the density rows and every corner
     - The deck's override is gone, and its options come from a recorded accuracy study against a
       reltol 1e-5 reference. The comparator clock is now a NOR of the delayed phase 2 and the clock
       itself, so it falls on the clock edge, before phase 2 falls and 6.5 to 7.7 ns before phi1e rises.
     - Accuracy study in the design notes (``make accuracy``); ``clock`` bench (row
       ``clock_comparator_margin``); ``comparator`` bench (rows ``comparator_decisions``,
       ``comparator_edges``, ``comparator_decision_time``); ``density`` and ``overload`` benches (rows
       ``density_edges`` and ``overload_edges``, no bit edge outside the decision window).
   * - 14
     - The charge "lost at each DAC transition" was a reading artefact: v1 read at the sampling instant
       books the loop delay and OTA1's virtual-ground step into the transition period.
     - minor
     - The design note is corrected. Charge per period is read at the DAC edge or by integrating the DAC
       current.
     - Design notes, entry "Charge at each DAC transition".
   * - 15
     - The search stopped at OTA1's output limit, which follows the supply (0.70 V at 1.08 V, up to
       0.94 V at 1.32 V), so a calibration at 1.32 V run at 1.08 V gave 65.5 dB.
     - blocks calibration and model SNDR
     - A v1 limit (its own leaf cell, outside the drawn core) acts in calibration mode only, with its
       level set by the reference through rppd drawn like the input resistors.
     - ``limit`` bench (level over Idac R at every corner); loop tables at 1.08 V and 1.32 V.
   * - 16
     - The least-P code lies in a flat valley, so a row judged against it is met or missed by the seeds.
     - blocks the calibration row's meaning
     - The exhaustive optimum is the least mean P over records four times as long, ties within one
       standard error taken at the lowest code, at least 8 seeds, and a rise is confirmed on a second
       record.
     - Loop tables of the search edge. The model's calibration row is not built yet.
   * - 17
     - The stop code follows loop delay, DAC edge asymmetry and calibration DC by several codes.
     - blocks calibration
     - With the v1 limit the loop script sweeps loop delay from 2.4% to 10% of T, the measured edge
       asymmetry and ±0.5% FS of calibration DC.
     - Loop tables of the search edge; ``offset`` bench holds the calibration DC.
   * - 18
     - The model's search does not fit CI in Icarus.
     - risks CI time
     - The model runs in Verilator, one single-thread run per code and seed.
     - Not built yet: the model is on the pending list.
   * - 19
     - Three corners of whole-modulator transients cost about 15,000 CPU seconds.
     - risks every landing
     - Settling periods are cut only where the study shows the loop settled, the options are the
       cheapest accurate set, and CI prints the CPU of every bench and their sum.
     - CI bench times (``scripts/bench_times.py`` with the CPU record of every bench process).
   * - 20
     - The calibration isolation bench reached its operating point only through the transient fallback.
     - minor
     - No node floats. The fallback runs only at slow_cold, its end point is a true DC solution (Newton
       converges from it with no stepping in both modes), and a 3 ms transient from a slow supply ramp
       lands within 20 nV of it at every node. The bench's comment says so.
     - ``calisolation`` bench (row ``calibration_isolation``, 102 dB at worst).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With c2 in the loop during the search, v1's swing is neither proportional to α nor monotone in it,
       and loop delay moves it by about four codes.
     - blocks the search edge
     - c2 and its switches are taken out of the circuit. The limit alone sets the edge.
     - Loop tables of the search edge; ``integrator2`` and ``density`` benches on the circuit without c2.
   * - 22
     - A least-P optimum over all codes can land where the limit acts, in a limit cycle with a false low P.
     - blocks the calibration row's meaning
     - The exhaustive optimum is taken only over the codes at which the limit never acts.
     - Loop tables of the search edge. The model's calibration row is not built yet.
   * - 23
     - The CPU and wall budgets do not close at the only option set shown accurate.
     - risks CI
     - The accuracy study measures the cost per period under load, settling is cut only where shown
       settled, and the half-TMAX rerun stays in the study, not in CI.
     - Accuracy study in the design notes; CI bench times with the CPU sum.
   * - 24
     - The exhaustive optimum's workload assumed four seeds.
     - minor
     - The figure is corrected (134 million periods per corner with eight seeds), and the model runs in
       Verilator.
     - Not built yet: the model is on the pending list.
   * - 25
     - The reference's error amplifier and the regulated cascodes of the DAC and bias close loops with
       no stability run.
     - risks the DAC full scale
     - A loop-gain bench prints each loop's phase margin at every corner.
     - ``loopgain`` bench (rows ``loopgain_bias``, ``loopgain_reference``, ``loopgain_reference_mirror``,
       ``loopgain_dac``, at least 45 degrees).

Review of the model, the logic and the drawn first integrator
-------------------------------------------------------------

The findings of this review that concern the DAC current's noise and the model bench are below. The
findings on the search's rise rule, the reset synchronizer, the reduced extraction and CI time are
taken up with the search and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The noise budget had no line for the DAC current. With the DAC static, ``.noise`` gave 375 uV rms
       at the input in the band at typical, twelve times the budget, and the bit multiplies all of it:
       the flicker part modulates the signal, and the white floor that reaches past fs/2 is folded into
       the band.
     - blocks model_sndr
     - A budget line of at most 40 uV effective (0.35 of the static in-band figure and the white density
       near fs/2 over the band, in power). Larger reference mirrors and amplifier input pair, and RC
       filters on the DAC's output gates, driven by diodes at eight times Idac and bypassed at start-up.
     - ``dacnoise`` bench and its ``dac_noise`` row at every corner (32.6, 32.3 and 37.9 uV);
       ``model_sndr`` at every corner.
   * - 27
     - The model applied the DAC current's noise as a one-pole process with an assumed 2 kHz corner and
       left out the white part that the bit folds into the band.
     - falsifies model_sndr
     - The model bench runs the DAC-noise deck at its corner and fits the spectrum as a white part (a
       sample a period on the DAC charge) and a 1/f part of first-order sections, both multiplying the
       bit. No corner is assumed.
     - The model bench's fit printed against the spectrum at five frequencies; ``model_sndr``.
   * - 28
     - The model bench found no operating point at slow_cold: its DC servo could not act in the transient
       fallback, and Newton failed with the servo closed from the start.
     - blocks the model rows at slow_cold
     - The input carries the full-scale balance around vcm, a servo deck sweeps the servo's strength
       from 0 to 1, and its last point is the nodeset of the other decks, which now fail on a fallback
       operating point. The DAC's power-on timer got a latch, without which the servo deck fell back.
       The limit-off bench and six block benches are treated in the design notes.
     - Model bench at slow_cold; its decks' fallback check.
   * - 33
     - ngspice's per-device noise entries for the kit's PSP transistors do not add up, and the
       attribution of the DAC noise rested on them.
     - minor
     - The DAC-noise bench sums the per-term entries of the integrated listing and prints their
       root-sum-square next to the total. The per-device entries are not rms figures and are not used.
       The attribution was confirmed by enlarging the named devices (xm19, xm12, xm13) and rerunning.
     - ``dacnoise`` bench (``parts_rss_uv``, ``parts_over_total``); measure tests of the parts reader.

Review of the revised noise plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - A gate-line filter fast enough to settle within the start-up does not touch the reference's white
       floor inside the band (117 uV static, 41 uV effective on its own).
     - risks model_sndr
     - The filters' corners sit at 0.7 and 0.8 kHz behind a start-up bypass, so the floor is removed from
       most of the band.
     - ``dacnoise`` bench (static figure); ``density_settled`` holds the start-up.
   * - 37
     - A filter capacitor on the wrong rail turns supply ripple into DAC current.
     - risks psrr
     - The PMOS line's capacitor goes to vdd and the NMOS line's to vss. The PMOS line's resistor sits on
       an n-well at vdd and its bypass PMOS in its own well, since a 40 fF body capacitance to the
       substrate alone gave 1.2 %/V. The PSRR bench keeps each state's own figure in its least.
     - ``psrr`` over 16 samples at every corner; ``dac`` bench (supply sensitivity).
   * - 38
     - Degenerating the reference's mirrors costs headroom it lacks at slow_cold.
     - risks Idac R at slow_cold
     - The reference's flicker cut comes from device area alone. No mirror is degenerated. The headroom of
       each branch at 1.08 V and -40 C is in the design notes.
     - ``dac`` bench (Idac R) at slow_cold and at the crossings (``make crossings``).
