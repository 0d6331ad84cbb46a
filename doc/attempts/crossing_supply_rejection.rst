Supply rejection of the quiet DAC at the low-supply crossings
=============================================================

The DAC's supply sensitivity (a stretch row, at most 0.3 %/V) and the PSRR row (at least 50 dB) rest on the
same figure. With the filtered output gates, the DAC current at fast_hot_low (ff, 1.08 V, 105 C, bcs) and
slow_passives_fast (ss, 1.08 V, -40 C, bcs) moves by 0.35 and 0.43 %/V, against 0.18 and 0.45 %/V before,
and the PSRR bench gives 48.8 and 46.7 dB on the worst of four mismatch samples (53.5 and 43.2 dB
before). The figures come from ``signoff sim
crossings/crossings.toml dac --corner CORNER`` on the circuit as each row describes it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - fast_hot_low
     - slow_passives_fast
     - slow_cold (a CI corner)
     - Result
   * - NMOS output devices 6/16 um, PMOS output device 32/8 um (the circuit as it stands)
     - 0.35 %/V
     - 0.43 %/V
     - 0.24 %/V
     - output devices at the edge of saturation at fast_hot_low
   * - 1. NMOS output devices and their copies 6/8 um (W/L 0.75)
     - 0.26 %/V
     - not run
     - 0.26 %/V
     - the limit's level over Idac R falls to 1.179 at fast_hot, below its row
   * - 2. NMOS devices 12/8 um (W/L 1.5)
     - 0.39 %/V
     - not run
     - 0.32 %/V
     - the loop-gain bench finds a regulation amplifier at its rail
   * - 3. PMOS output device 64/8 um (W/L 8) with a 0.12 V cascode drop
     - 0.36 %/V
     - not run
     - 0.16 %/V
     - the PMOS line then sits at 0.58 V at slow_cold, where its bypass no longer settles it in time
   * - 4. Reference cascode bias resistor of 680, 560 and 440 um instead of 800 um
     - 0.35 %/V
     - 0.36, 0.35 and 0.36 %/V (0.43 at 800 um)
     - 0.24 %/V
     - no effect: the reference's cascodes no longer set the figure

The cause is the output stage's own drain-voltage sensitivity, which the filtered gates no longer cancel
above the filters' corner. A regulated drain for each output device, or a higher level for the
regulated nodes at the hot corner, should mend it. The case stays on the pending list.
