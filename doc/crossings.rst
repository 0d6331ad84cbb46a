Crossing runs
=============

The specification allows the supply (1.08 to 1.32 V), the temperature (-40 to 105 C), the transistor
corner and the corners of the resistors and capacitors to combine freely. CI runs three corners, and
slow_cold already is the slow and cold crossing. The other crossings are run once outside CI, with each
block's shortest bench, before the corners count as closed. The runs recorded here used the schematic
netlists, the first integrator's included, as the models configuration then did. The configuration now
simulates the first integrator's reduced extraction. The benches of the reference and the DAC were rerun
on it after the noise work (next but one section), and the others have not been rerun.

Crossing corners
----------------

The three crossing corners are defined in ``crossings/crossings.toml``, which includes the project's
configuration, so every bench and row is the one that CI judges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - slow_passives_fast
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 105 C
     - wcs

Running them
------------

Use ``JOBS=2 make crossings``. It rebuilds the netlists, runs every bench in the list below at every
crossing corner through ``signoff sim`` with one core per run, and writes ``build/crossings/summary.md``
and one log per run (``build/crossings/BENCH-CORNER.log``). The make target fails when any row is missed
or any run fails. To rerun one bench at one corner, use::

   signoff sim crossings/crossings.toml BENCH --corner CORNER

The offset bench draws 16 mismatch samples at each corner in CI. The crossing runs take the first four
(``--samples 4``, about 30 s each), since four samples show whether the offset shifts at a crossing, while
the row's full spread is judged at the CI corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
   * - startup
     - bias and reference
   * - dac
     - DAC
   * - integrator1
     - OTA1, arrays and first integrator
   * - integrator2
     - OTA2 and second integrator
   * - clock
     - clock generator
   * - comparator
     - summer, comparator and latch
   * - delay
     - sampling-to-DAC path
   * - resonator
     - resonator network
   * - calsw
     - calibration switches
   * - loopgain
     - reference, DAC and bias loops
   * - offset
     - first integrator offset
   * - limit
     - v1 limit
   * - dacnoise
     - noise of the DAC current
   * - psrr
     - supply rejection of the first integrator with its DAC (four mismatch samples)

To run some of the benches alone, name them: ``JOBS=5 python3 crossings/run.py startup dac dacnoise psrr``.

The whole set of 36 runs took 48 minutes with two runs at a time, on a machine that other simulations
shared. The comparator bench is the longest (about 10 minutes per corner).

Reference and DAC after the noise work
--------------------------------------

After the reference and the DAC were redesigned for the noise of the DAC current, the benches of those
blocks were rerun at the three crossings on the current netlists, the first integrator's reduced
extraction included (``JOBS=5 python3 crossings/run.py startup dac dacnoise psrr loopgain limit``). PSRR
takes the first four of the sixteen mismatch samples. The rows missed are on the pending list under
``crossing-supply-rejection``, and the attempts at them are in ``doc/attempts/crossing_supply_rejection.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Limit
   * - ``startup``
     - 3.86 us
     - 3.80 us
     - 4.04 us
     - at most 20
   * - ``dac_idac_r``
     - 0.3950 V
     - 0.4020 V
     - 0.3920 V
     - 0.388 to 0.412
   * - ``dac_supply_sensitivity`` (stretch)
     - 0.354 %/V, missed
     - 0.429 %/V, missed
     - 0.265 %/V
     - at most 0.3
   * - ``dac_noise``
     - 38.0 uV
     - 32.0 uV
     - 37.5 uV
     - at most 40
   * - ``psrr``
     - 48.8 dB (sample 2), missed
     - 46.7 dB (sample 3), missed
     - 53.3 dB (sample 1)
     - at least 50
   * - ``loopgain_reference``
     - 58.1 deg
     - 51.7 deg
     - 58.6 deg
     - at least 45
   * - ``loopgain_reference_mirror``
     - 72.4 deg
     - 77.2 deg
     - 72.1 deg
     - at least 45
   * - ``loopgain_dac``
     - 51.1 deg
     - 64.7 deg
     - 52.4 deg
     - at least 45
   * - ``loopgain_bias``
     - 103.4 deg
     - 103.5 deg
     - 103.9 deg
     - at least 45
   * - ``limit_level``
     - 1.2200
     - 1.2333
     - 1.2383
     - 1.2009 to 1.2751

Before the redesign the same corners gave 0.177, 0.445 and 0.176 %/V of supply sensitivity, and PSRR
53.5 dB at fast_hot_low (run again on the earlier netlists for this comparison) and 43.2 dB at
slow_passives_fast on four samples. The DAC's own output stage now
sets the figure, since its gates are filtered (design notes, Supply rejection at the low-supply
crossings). The sections below record the earlier full run.

Results
-------

Every figure below was printed by ``make crossings`` on the schematic netlists. Rows marked "stretch"
gate nothing in CI, but they are recorded here like the others. Where a bench runs at several points, the
figure is the worst one, with its point in parentheses. The offset figure is the worst of four mismatch
samples.

Every row is met at fast_hot_low and fast_passives_slow. At slow_passives_fast the DAC's supply
sensitivity (a stretch row) is missed, and so is the locked PSRR row, whose bench was run there as well.
The limit bench first stopped there before its figure, because of its deck; it is mended and met. Each
case is described below.

fast_hot_low
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 22 26 18 14 8

   * - Bench
     - Block
     - Row
     - Figure
     - Limit
     - Status
   * - startup
     - bias and reference
     - ``startup``
     - 0.6028 us
     - at most 20
     - met
   * - dac
     - DAC
     - ``dac_idac_r``
     - 0.3981 V
     - at least 0.388, at most 0.412
     - met, stretch
   * - dac
     - DAC
     - ``dac_supply_sensitivity``
     - 0.1774 %/V
     - at most 0.3
     - met, stretch
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_gain``
     - 67.86 dB (code=0)
     - at least 60
     - met
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_phase_margin``
     - 58.38 deg (code=15)
     - at least 55
     - met
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_cm_phase_margin``
     - 62.11 deg (code=15)
     - at least 45
     - met
   * - integrator2
     - OTA2 and second integrator
     - ``integrator2_phase_margin``
     - 112.3 deg
     - at least 55
     - met
   * - integrator2
     - OTA2 and second integrator
     - ``integrator2_cm_phase_margin``
     - 98.55 deg
     - at least 45
     - met
   * - clock
     - clock generator
     - ``clock_comparator_margin``
     - 8.111 ns
     - at least 3
     - met
   * - clock
     - clock generator
     - ``clock_edge_order``
     - 0.9529 ns
     - at least 0
     - met, stretch
   * - clock
     - clock generator
     - ``clock_gap``
     - 7.691 ns
     - at least 3
     - met, stretch
   * - comparator
     - summer, comparator and latch
     - ``comparator_decisions``
     - 0
     - at most 0
     - met
   * - comparator
     - summer, comparator and latch
     - ``comparator_edges``
     - 0
     - at most 0
     - met
   * - comparator
     - summer, comparator and latch
     - ``comparator_decision_time``
     - 0.8734 ns
     - at most 10
     - met
   * - delay
     - sampling-to-DAC path
     - ``loop_delay``
     - 12.44 ns
     - at most 30
     - met, stretch
   * - resonator
     - resonator network
     - ``resonator_tracking``
     - 11.38 Hz s^0.5
     - at least 11, at most 11.8
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_ron_mid``
     - 355.6 Ohm
     - at most 1100
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_ron_max``
     - 405.9 Ohm
     - at most 2000
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_leak``
     - 2.074 nA
     - at most 5
     - met, stretch
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_bias``
     - 103.4 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_reference``
     - 59.4 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_reference_mirror``
     - 74.1 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_dac``
     - 66.12 deg
     - at least 45
     - met
   * - offset
     - first integrator offset
     - ``offset``
     - -0.001687 FS (sample 3)
     - at least -0.005, at most 0.005
     - met
   * - limit
     - v1 limit
     - ``limit_level``
     - 1.242
     - at least 1.2009, at most 1.2751
     - met

slow_passives_fast
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 22 26 18 14 8

   * - Bench
     - Block
     - Row
     - Figure
     - Limit
     - Status
   * - startup
     - bias and reference
     - ``startup``
     - 0.9437 us
     - at most 20
     - met
   * - dac
     - DAC
     - ``dac_idac_r``
     - 0.4023 V
     - at least 0.388, at most 0.412
     - met, stretch
   * - dac
     - DAC
     - ``dac_supply_sensitivity``
     - 0.4451 %/V
     - at most 0.3
     - missed, stretch
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_gain``
     - 83.46 dB (code=0)
     - at least 60
     - met
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_phase_margin``
     - 64.21 deg (code=15)
     - at least 55
     - met
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_cm_phase_margin``
     - 59.57 deg (code=15)
     - at least 45
     - met
   * - integrator2
     - OTA2 and second integrator
     - ``integrator2_phase_margin``
     - 76.93 deg
     - at least 55
     - met
   * - integrator2
     - OTA2 and second integrator
     - ``integrator2_cm_phase_margin``
     - 100.5 deg
     - at least 45
     - met
   * - clock
     - clock generator
     - ``clock_comparator_margin``
     - 7.656 ns
     - at least 3
     - met
   * - clock
     - clock generator
     - ``clock_edge_order``
     - 1.088 ns
     - at least 0
     - met, stretch
   * - clock
     - clock generator
     - ``clock_gap``
     - 6.986 ns
     - at least 3
     - met, stretch
   * - comparator
     - summer, comparator and latch
     - ``comparator_decisions``
     - 0
     - at most 0
     - met
   * - comparator
     - summer, comparator and latch
     - ``comparator_edges``
     - 0
     - at most 0
     - met
   * - comparator
     - summer, comparator and latch
     - ``comparator_decision_time``
     - 2.788 ns
     - at most 10
     - met
   * - delay
     - sampling-to-DAC path
     - ``loop_delay``
     - 12.95 ns
     - at most 30
     - met, stretch
   * - resonator
     - resonator network
     - ``resonator_tracking``
     - 11.39 Hz s^0.5
     - at least 11, at most 11.8
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_ron_mid``
     - 857.8 Ohm
     - at most 1100
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_ron_max``
     - 929.3 Ohm
     - at most 2000
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_leak``
     - 0.002287 nA
     - at most 5
     - met, stretch
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_bias``
     - 103.5 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_reference``
     - 52.76 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_reference_mirror``
     - 71 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_dac``
     - 68.44 deg
     - at least 45
     - met
   * - offset
     - first integrator offset
     - ``offset``
     - 0.001706 FS (sample 4)
     - at least -0.005, at most 0.005
     - met
   * - limit
     - v1 limit
     - ``limit_level``
     - 1.2336 (after the deck's mend)
     - at least 1.2009, at most 1.2751
     - met

fast_passives_slow
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 22 26 18 14 8

   * - Bench
     - Block
     - Row
     - Figure
     - Limit
     - Status
   * - startup
     - bias and reference
     - ``startup``
     - 0.667 us
     - at most 20
     - met
   * - dac
     - DAC
     - ``dac_idac_r``
     - 0.3968 V
     - at least 0.388, at most 0.412
     - met, stretch
   * - dac
     - DAC
     - ``dac_supply_sensitivity``
     - 0.1757 %/V
     - at most 0.3
     - met, stretch
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_gain``
     - 71.35 dB (code=0)
     - at least 60
     - met
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_phase_margin``
     - 69.16 deg (code=15)
     - at least 55
     - met
   * - integrator1
     - OTA1, arrays and first integrator
     - ``integrator1_cm_phase_margin``
     - 66.88 deg (code=15)
     - at least 45
     - met
   * - integrator2
     - OTA2 and second integrator
     - ``integrator2_phase_margin``
     - 111.1 deg
     - at least 55
     - met
   * - integrator2
     - OTA2 and second integrator
     - ``integrator2_cm_phase_margin``
     - 106.8 deg
     - at least 45
     - met
   * - clock
     - clock generator
     - ``clock_comparator_margin``
     - 6.509 ns
     - at least 3
     - met
   * - clock
     - clock generator
     - ``clock_edge_order``
     - 0.7282 ns
     - at least 0
     - met, stretch
   * - clock
     - clock generator
     - ``clock_gap``
     - 6.202 ns
     - at least 3
     - met, stretch
   * - comparator
     - summer, comparator and latch
     - ``comparator_decisions``
     - 0
     - at most 0
     - met
   * - comparator
     - summer, comparator and latch
     - ``comparator_edges``
     - 0
     - at most 0
     - met
   * - comparator
     - summer, comparator and latch
     - ``comparator_decision_time``
     - 0.6106 ns
     - at most 10
     - met
   * - delay
     - sampling-to-DAC path
     - ``loop_delay``
     - 9.747 ns
     - at most 30
     - met, stretch
   * - resonator
     - resonator network
     - ``resonator_tracking``
     - 11.37 Hz s^0.5
     - at least 11, at most 11.8
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_ron_mid``
     - 219.2 Ohm
     - at most 1100
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_ron_max``
     - 300.5 Ohm
     - at most 2000
     - met, stretch
   * - calsw
     - calibration switches
     - ``calsw_leak``
     - 2.111 nA
     - at most 5
     - met, stretch
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_bias``
     - 103.9 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_reference``
     - 62.78 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_reference_mirror``
     - 73.89 deg
     - at least 45
     - met
   * - loopgain
     - reference, DAC and bias loops
     - ``loopgain_dac``
     - 67.25 deg
     - at least 45
     - met
   * - offset
     - first integrator offset
     - ``offset``
     - -0.001903 FS (sample 3)
     - at least -0.005, at most 0.005
     - met
   * - limit
     - v1 limit
     - ``limit_level``
     - 1.247
     - at least 1.2009, at most 1.2751
     - met

DAC supply sensitivity at slow_passives_fast
--------------------------------------------

At slow_passives_fast the DAC current moves by 0.445 %/V of supply (bit 0, and 0.444 %/V with bit 1)
against the 0.3 %/V of the stretch row, where slow_cold gives 0.217 %/V. The figure is flat from 10 Hz to
20 kHz (0.412 %/V at 10 Hz), so it is a DC effect. Both halves of the DAC move, the source by 0.29 %/V and
the sink by 0.54 %/V at 10 Hz.

The cause is the headroom of the reference's mirror. Between the supply and ``va`` (0.78 V, held by
the bandgap core) only 0.30 V is left at 1.08 V for the two PMOS of each branch (M17 and M18 in the core,
M21 and M22 in the leg to ``iref_snk``, M24 and M25 in the leg to the DAC's source side). M23 and M26,
with their gates on ``tap``, hold ``y3`` and ``y4`` near ``va`` so that each leg's cascode sees what M18
sees. With fast passives Rdac is low and the currents are 23% higher than at slow_cold (Idac 4.53 against
3.69 uA), and slow transistors at -40 C need more gate drive, so the lower PMOS take 0.20 V and the
cascodes keep only 90 to 98 mV. They then act as resistors rather than cascodes, so both the 8 mV by
which ``y3`` sits above ``va`` (2 mV at slow_cold) and any change of the supply move the legs' currents
against the core's. The output currents follow the supply, and the DAC with them.

The table gives the operating points that were taken from the bench's own deck with an added ``op`` and
``ac`` at 10 Hz.

.. list-table::
   :header-rows: 1

   * - Transistors, passives, supply
     - Idac
     - Across M22 (``x3`` to ``y3``)
     - Supply sensitivity at 10 Hz
   * - ss, wcs, 1.08 V, -40 C (slow_cold)
     - 3.69 uA
     - 117 mV
     - 0.126 %/V
   * - ss, bcs, 1.08 V, -40 C (slow_passives_fast)
     - 4.53 uA
     - 90 mV
     - 0.412 %/V
   * - ss, bcs, 1.20 V, -40 C
     - 4.53 uA
     - 206 mV
     - 0.106 %/V
   * - ss, bcs, 1.32 V, -40 C
     - 4.53 uA
     - 324 mV
     - 0.083 %/V

The locked PSRR row (at least 50 dB) is not in the crossing list, but it rests on this figure, so the
``psrr`` bench was also run at this corner:

.. list-table::
   :header-rows: 1

   * - Command
     - Worst figure
     - Status
   * - ``signoff sim crossings/crossings.toml psrr --corner slow_passives_fast --samples 0``
     - 50.7 dB (no mismatch, bit 0 state)
     - met by 0.7 dB
   * - ``signoff sim crossings/crossings.toml psrr --corner slow_passives_fast --samples 4``
     - 43.2 dB (sample 3, with the four samples from 43.2 to 53.0 dB and two below 50 dB)
     - missed

At slow_cold the same row's worst of 16 samples is 55.0 dB, so this crossing, not slow_cold, is the PSRR
row's worst case.

Both are pending, under ``crossing-reference-headroom``, until the reference's mirror has more headroom
at this corner.

v1 limit at slow_passives_fast
------------------------------

The limit bench first gave no figure at this corner. Its two settling transients (100 us in each bit
state) ran, but the ramp transient that followed them stopped in its operating point ("Transient op
failed, timestep too small", trouble at the reference's pnpMPA ``xq1``, with the limit's nodes at NaN).
The same ramp ran from a ``reset``, so the stop was the deck's, not the circuit's. The deck now resets
before its ramp, and the rerun gives a level of 0.4977 V over an Idac R of 0.4035 V, 1.2336, which meets
the row::

   signoff sim crossings/crossings.toml limit --corner slow_passives_fast
