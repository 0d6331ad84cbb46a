sadrctrim datasheet
===================

Design
------

sadrctrim is a hybrid continuous-time/discrete-time, second-order, single-bit, feedforward delta-sigma
modulator for the acquisition channel of a vibration and acoustic monitoring chip in IHP SG13G2. It is
clocked at 2.56 MHz, which gives an oversampling ratio of 64 over a 20 kHz band. It runs from one 1.2 V
supply (1.08 to 1.32 V), which it may share with a busy microcontroller, from -40 to 105 C. The input is
differential, 0.8 V peak full scale around a 0.6 V common mode, and may be driven from a resistive source.
The outputs are the modulator bit and the 4-bit code of the trim.

The first integrator is active RC. A fully differential two-stage Miller OTA with continuous common-mode
feedback integrates the input current of rppd resistors and the current of a 1-bit cascoded current-steering
DAC on a binary 4-bit cap_cmim feedback array. The second integrator is switched-capacitor around a folded
cascode OTA. The two integrator outputs are summed passively on capacitors at a StrongARM comparator with an
SR latch, and a resonator path from the second integrator back into the first places the noise-transfer
zeros near 11.5 kHz. A beta multiplier with start-up biases every block, and a current-mode bandgap core
sets the DAC full scale (Idac = Vref/Rdac with Rdac drawn like the input resistors). The bit multiplies
the noise of the DAC current, so the reference's mirrors are large and the DAC's output gates are driven
through RC filters with corners near 0.8 kHz, which a timer bypasses for the first 18 to 25 us after
power-up.

The RC product of the first integrator spreads by about -20% to +23% over process and temperature. At
start-up, calibration logic in SystemVerilog searches the capacitor array from its largest capacitance
downwards. It measures the in-band noise of a decimated record at each code and stops at the first
confirmed rise, so the RC product is trimmed once and then held. The nominal RC product sits at code 7.

::

    inp ─R/2─┬─R/2─┐                                  ┌── b1 ──┐
             ○ cal │  ┌─────────────┐ v1  ┌────────────┐ v2    ▼
    inn ─R/2─┬─R/2─┼──┤ OTA1 + array├──┬─►│ SC integr. ├──┴─ b2 ─►(passive sum)─► StrongARM ─► SR latch ─► bit
             ○ cal │  │ (active RC) │  │  │ OTA2       │                                           │
                   │  └──▲───▲──────┘  │  └─────┬──────┘                                           │
                   │     │   │◄── Rg ──┼── 1/20 ┘ (resonator)                                      │
                   │     │   └── v1 limit (calibration mode only, level from the reference) ◄──┤   │
                   └─────┴──────────── 1-bit current-steering DAC, Idac/32 calibration cell ◄──────┘
    clk ─► clock generator: phi1, early phi1e, phi2, comparator clock
    bias: beta multiplier with start-up ─► every block
    reference: bandgap core, Idac = Vref/Rdac ─► DAC and v1 limit

    calibration logic (clk, rst_n, code_force, code_set[3:0]):
    bit ─► sinc3 ÷16 ─► FIR ÷4 ─► variance P ─► search ─┬─► code[3:0] ─► array
                                                        ├─► cal ─► calibration switches, cell and v1 limit
                                                        └─► cal_done

Ports and modes
---------------

The IP comes as two parts that you connect. The analog part is the subcircuit ``modulator`` in
``spice/modulator.spice``, which takes the code on d0 to d3 (d0 the least significant bit) and the mode on
cal. The calibration logic is the module ``sadrctrim_cal`` in ``rtl/sadrctrim_cal.sv``, which takes the
modulator bit on bit_in.

.. csv-table:: Ports
   :header: Port, Direction, Function
   :widths: 18, 14, 68

   "vdd, vss", supply, "1.2 V (1.08 to 1.32 V) and ground"
   "inp, inn", analog input, "0.8 V peak differential full scale, 0.6 V common mode, resistive source"
   clk, input, "2.56 MHz clock of the modulator and of the calibration logic"
   rst_n, input, "Active-low reset of the calibration logic, asserted asynchronously. Its release starts the search."
   code_force, input, "When high, holds the array at code_set and stops the search"
   code_set[3:0], input, "Code held while code_force is high"
   bit, output, "Modulator bit, valid from 30 ns after each sampling instant"
   code[3:0], output, "Array code, from the logic to d0 to d3 of the modulator"
   cal, output, "Calibration mode, from the logic to cal of the modulator"
   cal_done, output, "High while code holds the result of a finished search"

The modulator samples at the falling edge of clk, and the calibration logic takes bit on the following
rising edge, half a period after the decision. The logic contains no reset synchronizer, so you must release
rst_n synchronously to clk.

.. csv-table:: Modes
   :header: Mode, rst_n, code_force, cal, cal_done, code
   :widths: 24, 10, 12, 8, 10, 36

   Reset, low, low, high, low, 15
   Calibration search, high, low, high, low, "code under test, 15 down to 0"
   Normal, high, low, low, high, code chosen by the search
   Forced code, any, high, low, low, code_set

In calibration mode (cal high) switches tie the midpoints of the input resistors to vcm, series switches
open the virtual grounds, and a 100 kOhm resistor from each virtual ground to vcm keeps the integrator's
input resistance. The DAC's calibration cell adds Idac/32 in opposite directions on both sides, which is a
DC input of 1/32 of full scale, and the v1 limit is switched on. Your sensor may stay connected and live
during the search. In normal mode the limit and the cell are off and only the switches' off capacitance and
leakage touch the signal path.

While rst_n is low, the code is 15, cal is high and cal_done is low, so the modulator is held in calibration
mode, and the decimator, the variance and the search registers are cleared. The first record starts at the first rising clk edge after release. A reset
during or after a search starts a new one from code 15. The reset test of the logic bench counts every
output bit that is unknown from the first reset on, and the specification's table holds that count to zero.

Forced code
~~~~~~~~~~~

code follows code_set as soon as code_force rises, and cal and cal_done fall with it, so the modulator runs
in normal mode at your code. The search is held, and no record is taken. When code_force falls, a new search
starts from code 15 one clock later, and cal_done stays low until it ends. Use the forced code to bypass the
trim or to restart the search without a reset. code_force overrides rst_n for code, cal and cal_done.

Calibration sequence
--------------------

The search measures the cost P of one record at each code. A record starts with the decimator's phase
restarted and lasts 1,024 decimated samples (65,536 clock periods) at 40 kHz, after a sinc3 filter by 16 and
a 32-tap FIR by 4. The measure is flat within 0.01 dB to 15 kHz and -0.36 dB at 20 kHz. The first 13
samples (832 periods) of every record are discarded, so every code change and the reset release are followed
by a discard. P is the variance of the remaining 1,011 samples, mean square less squared mean, formed with
one shared shift-add multiplier.

#. Code 15 is measured twice, and both records are accepted as the first two references.
#. The code steps down by one. A record whose P exceeds by more than 15% the mean of the two records
   accepted before it is a rise, and the same code is then measured a second time.
#. If the second record shows the rise again, the search returns the code two above the rise (at most 15).
   Otherwise the lower of the two records is accepted and the search steps on.
#. If code 0 passes without a confirmed rise, the search returns the code of least recorded P.

The logic then sets cal_done, clears cal and holds the code until the next reset or code_force.

.. csv-table:: Search timing at 2.56 MHz
   :header: Item, Records, Clock periods, Time
   :widths: 44, 10, 24, 22

   Discard at the start of each record, , 832, 0.325 ms
   One record with its arithmetic, 1, "65,597 to 65,632", 25.62 to 25.64 ms
   "Shortest search, rise confirmed at code 14 (returns 15)", 4, "262,444", 102.5 ms
   "No rise, least P returned", 17, "1,115,590", 435.8 ms
   "Longest search, a rise at every code from 14 to 0", 32, "2,100,044", 820.3 ms

The clock periods count from the release of rst_n to the rise of cal_done, and a search started by the fall
of code_force takes one period more. They were counted in an Icarus run of the RTL on a synthetic bitstream,
which is not one of the project's benches. The arithmetic after each record adds 61 to 96
periods, depending on the data. The record length is set by the parameter RECORD_OUTPUTS of
``sadrctrim_cal`` (1,024 decimated samples of 64 periods each), and the discard by the constant DISCARD of
``sadrctrim_variance`` (13). The decimation by 64 is fixed by the filters. Every time scales with the clock
period.

Specification
-------------

The table lists the specification's rows as the sign-off command holds them, in the models configuration
(``signoff/sadrctrim.toml``) and in that of the drawn first integrator (``signoff/integrator1.toml``). Every
figure and its corner come from the CI run of commit 703f1f3, which the Results section of the README names
and which also prints the project's further rows. Source names what was simulated: the real-number model, the
schematics of the blocks, or the extracted layout of the first integrator (reduced in the models
configuration, Magic's own netlist for the drawn block).

.. csv-table:: Specification rows
   :header: Row, Requirement, Limit, Figure, Unit, Corner and run, Source
   :widths: 14, 34, 10, 8, 6, 14, 14

   density_zero, "Transistors: zero-input density before any trim, sinc2-weighted over 128 bits after settling", -0.01 to 0.01, 0.000488, FS, "slow_cold, CI run of commit 703f1f3", "schematic, first integrator extracted"
   density_symmetry, Transistors: sum of the +0.5 FS and -0.5 FS densities, -0.01 to 0.01, 0.002441, FS, "fast_hot, CI run of commit 703f1f3", "schematic, first integrator extracted"
   gain_error, Transistors: gain error from the +0.5 FS and -0.5 FS densities (reported), reported, -1.3672, %, "typical, CI run of commit 703f1f3", "schematic, first integrator extracted"
   power, Transistors: power from the supply, at most 0.5, 0.34736, mW, "typical, CI run of commit 703f1f3", "schematic, first integrator extracted"
   overload_recovery, Transistors: zero-input density after a 1.25 FS overload of 64 clock periods, -0.01 to 0.01, -0.000488, FS, "typical, CI run of commit 703f1f3", "schematic, first integrator extracted"
   integrator1_gain, "First integrator: OTA DC gain in its loop, both end codes", at least 60, 71.011, dB, "fast_hot code=0, CI run of commit 703f1f3", extracted (reduced)
   integrator1_phase_margin, "First integrator: differential loop phase margin, both end codes", at least 55, 56.52, deg, "fast_hot code=15, CI run of commit 703f1f3", extracted (reduced)
   integrator1_cm_phase_margin, "First integrator: common-mode feedback loop phase margin, both end codes", at least 45, 53.069, deg, "fast_hot code=15, CI run of commit 703f1f3", extracted (reduced)
   psrr, First integrator with DAC: least differential PSRR from 10 Hz to 20 kHz, at least 50, 53.829, dB, "fast_hot sample 9, CI run of commit 703f1f3", "schematic, first integrator extracted"
   psrr_stretch, First integrator with DAC: least differential PSRR from 10 Hz to 20 kHz (stretch), at least 60, 53.829, dB, "fast_hot sample 9, CI run of commit 703f1f3", "schematic, first integrator extracted"
   array_monotonic, Array: time constant rises with every code step (1 when true), at least 1, 1, , "typical, CI run of commit 703f1f3", extracted (reduced)
   array_step_min, Array: least time-constant step, at least 2, 2.4827, %, "typical, CI run of commit 703f1f3", extracted (reduced)
   array_step_max, Array: largest time-constant step, at most 5, 4.71, %, "typical, CI run of commit 703f1f3", extracted (reduced)
   array_range_low, Array: time constant at code 0 below that at code 8, at least 22, 25.721, %, "typical, CI run of commit 703f1f3", extracted (reduced)
   array_range_high, Array: time constant at code 15 above that at code 8, at least 22, 22.165, %, "typical, CI run of commit 703f1f3", extracted (reduced)
   integrator2_phase_margin, Second integrator: differential loop phase margin in the integrating phase, at least 55, 76.367, deg, "slow_cold, CI run of commit 703f1f3", schematic
   integrator2_cm_phase_margin, Second integrator: common-mode feedback loop phase margin, at least 45, 75.454, deg, "typical, CI run of commit 703f1f3", schematic
   startup, Bias: time from the supply reaching 90% to every bias current within 5% of its final value, at most 20, 4.2692, us, "slow_cold, CI run of commit 703f1f3", schematic
   model_sndr, "Model after calibration: SNDR for a -6 dBFS 1 kHz tone, thermal noise from .noise (an estimate)", at least 70, 71.391, dB, "fast_hot (71.391 to 71.537 over the three corners), CI run of commit 703f1f3", model
   model_peak_sndr, Model after calibration: peak SNDR (stretch), at least 76, 71.749, dB, "fast_hot, CI run of commit 703f1f3", model
   calibration, Calibration logic on the model: chosen code against the exhaustive optimum, at most 1, 10 (0 at fast_hot), codes, "slow_cold, 8 seeds, CI run of commit 703f1f3", model with the RTL search
   agreement, Model against transistors: largest difference of the three densities, at most 0.01, 0.001953, FS, "typical, CI run of commit 703f1f3", "model and schematic, first integrator extracted"
   logic_bench, Logic: failed checks of the self-checking bench around the model, at most 0, 0, , "typical, CI run of commit 703f1f3", RTL around the model
   logic_reset, Logic: outputs that are unknown after reset, at most 0, 0, , "typical, CI run of commit 703f1f3", RTL
   flow_setup, Logic: worst setup slack at the slow and fast corners, at least 0, 231.25, ns, "typical, CI run of commit 703f1f3", routed logic
   flow_hold, Logic: worst hold slack at the slow and fast corners, at least 0, 0.0604, ns, "typical, CI run of commit 703f1f3", routed logic
   flow_violations, Logic: routing and design-rule violations after the flow, at most 0, 0, , "typical, CI run of commit 703f1f3", routed logic
   phase_margin (drawn block), "Extracted first integrator: differential loop phase margin, both end codes", at least 55, 56.826, deg, "fast_hot code=15, CI run of commit 703f1f3", extracted (Magic)

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff,
1.32 V, 105 C, bcs passives). A stretch row is printed and gates nothing.

Plots
-----

.. image:: integrator1_layout.png

The first integrator in common-centroid, drawn by ``layout/integrator1.tcl`` (317 by 903 um).

.. image:: calibration_logic_layout.png

The calibration logic after the kit's OpenROAD flow.

The three model plots are drawn by ``make plots`` from the run folders of the model bench that you name in
MODEL_RUNS, one per corner. Each plot names the folders that fed it, here those of the CI run of commit
703f1f3. The model's circuit noise is an estimate from ``.noise``.

.. image:: model_spectrum.png

Spectrum of a -6 dBFS 1 kHz tone on the model at typical, at the code that the search chose there.

.. image:: model_sndr_amplitude.png

SNDR against input amplitude on the model after calibration, at each corner.

.. image:: model_cost_code.png

Cost P against code at each corner, with the code that the search chose.

Changes from the four-stage, 4-bit form
---------------------------------------

The technique follows A Mixed CT/DT ΣΔ ADC with Capacitor Digital Self-Calibration for RC Spread
Compensation (Acta Electronica Sinica, 2011). Its modulator (section 2) is a fourth-order single loop with a
4-bit quantizer and feedforward, its first integrator (section 3.1) is chopped together with its feedback
current sources, and its search (section 3.2) lowers the capacitance while the in-band noise falls and takes
the previous code at the first rise. sadrctrim keeps the hybrid loop, the active-RC first integrator with the
DAC as its only feedback, the noise measure (mean square less squared mean of the decimated output) and the
downward search. Three things differ.

Second order with a 1-bit quantizer
   A single-bit DAC has two levels, so its feedback is linear whatever the mismatch of its sources. A 4-bit
   DAC on a 1.2 V supply would need its sixteen levels matched or shaped to reach the same linearity. The
   second-order loop with its resonator reaches about 73 dB of SQNR at -6 dBFS with 8% of excess loop delay
   allowed (Loop design tables, table a, behavioural model).

No chopping
   The first OTA is not chopped. Its input pair and load devices are large instead (loads of 4 by 4 um),
   which holds its flicker noise. The first integrator gives 12.4 uV rms from 20 Hz to 20 kHz at typical,
   an estimate from ``.noise`` at code 7, with a flicker corner near 2 kHz (design notes, section First
   integrator).

A search edge set by the reference
   A single-bit quantizer sees only the sign of its input. Every path to the comparator passes through the
   first integrator, so a common scale of the loop filter changes nothing but the swings, and the RC
   product acts only through the first integrator's swing and the resonator zeros. The zeros move with the
   square root of the RC error and change the in-band noise by about 0.2 dB for 20% of error, less than the
   scatter of a record. No flat noise measure therefore has a minimum that the search can resolve (Loop
   design tables, table c, and design review, finding 1).

   The swing of v1 grows in proportion to α = T/(R·C), and the only sharp feature of P against code is the
   rise where that swing meets a limit. OTA1's own output limit follows the supply (0.70 V differential at
   1.08 V, up to 0.94 V at 1.32 V), so a code found at 1.32 V and used at 1.08 V gave 65.5 dB (design
   review, finding 15). The search therefore ends at a v1 limit that acts in calibration mode only. It
   pushes a copy of Idac through rppd drawn like the input resistors, so its level is 1.238 Idac·R (0.495 V
   at typical) and follows the reference, like the DAC charge that sets v1's peak. The two meet at a fixed α
   at every corner and supply.

   The limit starts to act on rare peaks about one code before P rises, so the search backs off two codes
   from the rise, whereas the paper backs off one. A rise must show on a second record, because a single
   record of a flat valley can rise by chance (design review, finding 16).

Later work
----------

These are not part of this version.

Third-order loop
   A third integrator would raise the margin of quantization noise. The SQNR of the present loop peaks near
   74 dB before any circuit noise (Loop design tables, table a), so the 76 dB stretch row is not expected
   from it.

Chopping of the first OTA
   Chopping OTA1 and its DAC sources would move the flicker noise out of the band and lower the 2 kHz
   corner.

Known limits
------------

The rows and parts below are open in this version. The pending list ``signoff/pending`` gives each reason
as the sign-off command prints it.

Search accuracy
   With the DAC current's noise at its budget, P against code is flat within a few percent over the
   codes at which the limit never acts, and the search's 15% rise rule stops on false rises: the model
   bench gives 10 codes of error at slow_cold and at typical, and 0 at fast_hot, over eight seeds (CI run
   of commit 703f1f3). The
   loop tables that choose a rule for every case are not built yet. Where that matters to you, hold a
   known code with code_force.

Search dither
   The search needs an input dither of about 95 uV rms in the band during calibration, because the idle
   patterns of the small DC input otherwise leave bumps of a few percent in P that can stop it early. No
   circuit or logic provides this dither yet.

Start-up at slow_cold
   The reference's enlarged mirrors start later at slow_cold, and the DAC current is within 3% of its
   final value only 6 us after the supply starts there, and within 0.3% at 8 us at every corner
   (``signoff sim study/dac_startup.toml dacstart``). Under a 0.5 FS input the loop is still saturated for
   the first periods of the transistor benches' first window, and the density change between the windows
   that start 0 and 16 periods after the start-up reads 0.0054 FS against 0.002 FS. The filter bypass
   opens 18 to 25 us after the supply starts and moves the DAC current by less than 0.1%. Release rst_n
   after that, so that the first record of the search sees the settled current.

Supply rejection at two crossings
   At ff, 1.08 V and 105 C and at ss, 1.08 V and -40 C with fast passives, the DAC current moves by 0.35
   and 0.43 %/V of supply and one of four PSRR samples gives 48.8 and 46.7 dB against 50 dB. These are
   outside the three sign-off corners.

Power-on timer
   The DAC's start-up bypass is timed by a capacitor that has no discharge path of its own, so it is timed
   from a power-up from zero. A supply that dips and returns was not simulated. Without the bypass the DAC
   current settles with the filters' time constants of 0.2 and 0.24 ms.
