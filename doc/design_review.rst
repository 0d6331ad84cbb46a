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
     - The loop script chooses a flat in-band measure, a c2 feedback that acts during the search only,
       the calibration input, the record length, the rise threshold and the settling discard, and states
       whether the contrast criterion is met.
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
       calibration run with a full-scale DC input at every corner (row ``calibration_input``, met at
       typical, no figure yet at slow_cold and fast_hot).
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
