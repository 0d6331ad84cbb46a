Start-up of the quiet DAC at slow_cold
======================================

The ``density_settled`` row (at most 0.002 FS between the windows that start 0 and 16 periods after the
start-up) was met at every corner before the DAC's noise was cut. With the enlarged reference mirrors and
the filter drivers, the reference's outputs and the DAC current come up later at slow_cold, the loop is
saturated for the first periods of the first window under a 0.5 FS input, and the row reads 0.0039 to
0.0054 FS there. The table records each attempt. The DAC errors come from ``signoff sim
study/dac_startup.toml dacstart --corner slow_cold`` (source side of the DAC, against its value at
39.9 us) and the settling times from ``signoff sim signoff/sadrctrim.toml startup --corner slow_cold``,
each on the circuit as the row describes it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reference settled (5%)
     - DAC source error at 6 us and 7 us
     - Result
   * - Start-up device into the amplifier's 2 uA tail, as before (1/4 um)
     - 5.32 us
     - -18% and -4.3%
     - ``density_settled`` 0.0039 FS (plus and minus inputs saturated for 15 periods)
   * - 1. The same device four times stronger (4/1 um), still into the tail
     - 5.15 us
     - -18% and -4.3%
     - no gain: the tail limits the pull-down to 2 uA
   * - 2. Smaller PMOS input diode of the DAC (16/4 um and its 8x copy), for less load on the reference
     - 5.32 us
     - -22% and -6.3%
     - no gain, and 39.0 uV of DAC noise at fast_hot
   * - 3. Start-up device to vss: 1/4, 1/8, 1/12 and 0.5/16 um
     - 6.64, 5.88, 5.24 and 4.27 us
     - +145% and +10% (1/4 um), +29% and -6% (1/8 um), -3% and -2% (1/12 um), -3.1% and +0.9% (0.5/16 um)
     - 0.5/16 um kept; the stronger ones overshoot by up to 200%. ``density_settled`` 0.0054 FS from the
       plus and minus runs, whose loops stay saturated for 6 periods
   * - 4. A replica PMOS diode that presets the mirror gates while the start-up signal is high
     - 4.27 us
     - no change
     - not kept: the reference core starts at the same time, about 2.5 us after the supply

The reference core itself starts about 2.5 us after the supply at slow_cold, and its loop, whose mirror
gates now carry about 20 pF, settles about 2 us later. The mirror area is what holds the DAC's noise at
its budget (xm19 alone gives 38 uV of the static figure at 512 um2 and 114 uV at 128 um2), so the row
stays on the pending list with its best figure until the reference starts faster without losing that
area, for example through a start-up path that drives the mirror gates from a low-impedance replica
with the correct current.
