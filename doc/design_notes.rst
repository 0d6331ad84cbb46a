Design notes
============

Each entry is a design failure met while the design was built, with its cause and the fix that the
design now carries. Figures name the bench and corner that showed them.

Whole modulator
---------------

Operating point of the whole loop
   The operating point of the modulator did not converge (gmin and source stepping failed at the
   reference's pnpMPA). The loop has two integrators with no DC feedback, a latch and floating
   switched-capacitor nodes, so its DC solution is neither unique nor well conditioned. The transient
   benches therefore start from zero with a 1 us supply ramp and discard 16 start-up periods before the
   64 settling periods. The bias and reference settle in under 2 us at every corner (``startup`` bench).

Comparator clock ahead of the charge sharing
   The first whole-loop runs gave +0.5 FS densities of 0.478 and -0.493 at typical, with v2 swinging to
   0.69 V differential. Read at the sampling instants, the decisions did not follow b1 v1 + b2 v2: the
   comparator clock rose 0.3 ns after phase 2, while the summing capacitors shared their charge through
   switches with a 0.5 ns time constant. The phase-2 switches of the summer are four times wider, and
   the comparator clock now waits about 3 ns behind phase 2 through a long-channel inverter (``clock``
   bench, phic_lag_ns at every corner).

Charge at each DAC transition (a reading error)
   The first cut reported that every period in which the bit changed lost the charge of 22 to 57 ns of
   DAC current. That reading was wrong. v1 was read at the sampling instant, which books the loop delay
   (twice 10.8 ns of the old bit) and OTA1's virtual-ground step of about 4.7 mV into the period of the
   transition. Integrated at the virtual grounds, the DAC delivers Idac T every period within 0.02 fC,
   and its two edges differ by 0.3 fC. Charge per period is now read at the DAC edge or by integrating
   the DAC current. The density errors that the reading was meant to explain came from the transient
   options (see the next entry).

Time step collapse and run time
   The first whole-loop runs stopped with "timestep too small" after about 20 periods and took over
   8 s per period. The arrays were drawn as 37 separate unit capacitors per side, and the kit's MIM
   model puts 55 mOhm in series with each one, which gives internal nodes with femtosecond time
   constants. The fixed part and the binary branches are now one instance each with m units, which keeps
   the same capacitance and the same layout units, and the resistors of the first integrator are one
   instance each. Runs still stopped at random clock edges ("timestep too small" at the clock buffer or
   an input node, between 0.6 and 73 us), with Gear or trapezoidal integration, KLU, smaller TMAX and a
   1e12 Ohm shunt at every node alike. A gmin of 1e-10 S let them finish, but its current discharged the
   floating summing and virtual-ground nodes and moved the densities by 2 to 5% FS, so it is not used.
   The deck then carried its own reltol of 1e-3 and a 1 fF shunt capacitance at every node, which the
   next entry replaces.

False latch flips at reltol 1e-3, and stops at the extreme corners
   The modulator deck's own ``.option reltol=1e-3`` came after the sign-off header and overrode its
   1e-4. The time step then grew to about 1 ns ahead of the comparator clock edges, which the circuit
   makes itself and which are no breakpoints, so the StrongARM and latch jumped state within one step
   (4 to 13 bit edges 5 ns into a period per 192 periods at typical). Each such flip is 0.008 FS of a
   128-bit window, which explains the first cut's -0.0254 FS at zero input and the -0.045 FS symmetry
   error. At slow_cold and fast_hot a Newton step across such an edge ended in NaN. The override is gone.
   The deck's options now come from the study below, and the density and overload benches count every
   bit edge that falls outside the 30 ns decision window after a sampling instant.

   The study runs each option set on the three DC inputs at typical for 16 start-up and 192 measured
   periods, and on the zero input for 16 and 48 periods at slow_cold and fast_hot, all runs at once on
   the eight cores while other benches ran, so each CPU time is a figure under load
   (``make accuracy``, which is ``signoff sim study/accuracy.toml accuracy`` at each corner). The
   recorded study ran with the first integrator's schematic, before the modulator moved to its reduced
   extraction. ``make accuracy`` now simulates the reduced extraction, and has not been rerun on it.

   .. list-table:: Densities after 16 start-up and 64 settling periods, typical
      :header-rows: 1

      * - Options
        - TMAX
        - CPU s per period
        - Edges outside
        - Zero (FS)
        - +0.5 FS
        - -0.5 FS
        - Largest difference from the reference
      * - Gear, reltol 1e-5 (reference)
        - 1 ns
        - about 22
        - 0
        - -0.0005
        - +0.4922
        - -0.4922
        - 0
      * - Gear, reltol 1e-4
        - 4 ns
        - 10.3
        - 0
        - -0.0005
        - +0.4922
        - -0.4922
        - 0.0000
      * - Gear, reltol 3e-4
        - 4 ns
        - 7.9
        - 0
        - +0.0000
        - +0.4922
        - -0.4922
        - 0.0005
      * - Gear, reltol 3e-4 (half TMAX)
        - 2 ns
        - about 10
        - 0
        - -0.0005
        - +0.4922
        - -0.4922
        - 0.0000

   The half-TMAX rerun ran later, on the circuit as it now stands (no c2 in the second integrator, the v1
   limit placed and off, the reference's larger compensation), and gave the reference's densities exactly.
   The reference's CPU time is read from the process while it ran, because its summary line stopped at a
   repeated time point in its record (the reader now keeps the last of such points). At slow_cold and
   fast_hot the zero input ran for 16 and 48 periods with each candidate set. Every run finished, with no
   bit edge outside the decision window and a mean of 0.0000 over the 48 bits. Reltol 1e-4 took 10.2 and
   10.1 s per period there, and reltol 3e-4 took 7.7 and 7.6 s.

   Reltol 3e-4 with a TMAX of 4 ns is the cheapest set that agrees with the reference within 0.002 FS
   and finishes at every corner, so the density and overload benches use it, and the 1 fF shunt at
   every node is gone. With it, the +0.5 FS density over 128 bits starting 0, 16, 32, 48 and 64 periods
   after start-up is 0.4927, 0.4927, 0.4922, 0.4927 and 0.4922 FS, so the loop is settled within 0.001 FS
   when start-up ends. The density bench therefore settles for 16 periods instead of 64, and every CI run
   checks the claim again: its ``density_settled`` row holds the change between the windows that start 0
   and 16 periods after start-up to 0.002 FS at every corner. The overload bench keeps its 64 settling
   periods after the overload. The CPU times above were taken with up to 22 simulations sharing the
   eight cores, which is close to the load of a CI run. The same deck took about 4 s per period on an
   idle machine in the first cut, at reltol 1e-3.

First integrator
----------------

Open-loop gain 58 dB
   A plain two-stage OTA reached only 58 dB, because an NMOS in this kit gives gm/gds of 25 to 40. The
   first stage is telescopic, with NMOS and PMOS cascodes.

Common-mode offset of 57 mV and mirror errors of 25%
   Mirrors with unequal finger widths do not scale in the kit's model. Every mirror is built from equal
   fingers.

Differential phase margin 57 deg at code 15
   A right-half-plane zero from a 1.6 kOhm nulling resistor. It is 4 kOhm now.

In-band noise 26 uV rms
   The 1u x 1u load fingers dominated with flicker noise. The loads are 4u x 4u, the controlled quarter
   2u x 2u, and the input pair is larger. The first integrator now gives 12.4 uV rms from 20 Hz to
   20 kHz at typical (``.noise`` run of integrator1 at code 7, an estimate). The flicker corner is about
   2 kHz, not the planned 500 Hz.

PMOS cascode bias at 0.12 V at slow_cold
   The cascode bias diode (0.5u/4u) was too weak. It is 0.8u/4u.

Supply rejection of the input path
   With the DAC held static, the series switches at the virtual grounds carry the full-scale current, and
   their on-resistance follows vdd through the gate drive. PSRR was 26 dB at slow_cold with one 8u/16u
   gate per leg, and 36 to 42 dB with four 16u/32u gates, because the gates run in moderate inversion
   there and their resistance moved 8%/V with vdd. Each series switch is now six PMOS devices (32u/0.25u)
   with the gate on cal and the n-well on the virtual ground, so no terminal sits on vdd (116 Ohm at
   slow_cold). The reference's core sources also sat at the edge of saturation, and their mismatch made
   Idac follow vdd by up to 0.5 %/V in some samples; wider cascodes give them headroom. The ``psrr`` row
   now gives 55.0 dB at worst (slow_cold, 16 samples), and the 60 dB stretch row is still missed.

Bias, reference and DAC
-----------------------

Wide single-finger devices
   A 40 um device with one finger gives much less current than its width suggests in the kit's model.
   Matched devices share one finger width and scale by finger count.

Supply sensitivity of the beta multiplier
   The kit's long NMOS devices have an output conductance of 0.3 to 0.6 per volt of their current, so a
   plain beta multiplier moved by 25 %/V. NMOS cascodes brought it to 2 %/V, and NMOS sinks whose
   drains follow vdd are regulated cascodes.

Composite cascode mirrors
   The lower device sat in triode, and the current followed the output voltage by several percent. The
   mirrors are resistor-biased low-voltage cascodes.

Start-up leakage at fast_hot
   The first start-up device leaked into the amplifier tail and gave 0.35 %/V. It is now gated by a
   signal that is low in operation.

PMOS cascode wells
   A cascode with its well at vdd carried the supply into its source through the body effect
   (0.8 %/V at slow_cold). The core and output cascodes have their own wells.

Amplifier output load of the reference
   A wire load from the reference amplifier's output to vss tripled the 20 kHz supply sensitivity. That
   net is to be routed between vdd shields, and its estimated load is drawn to vdd.

DAC headroom at slow_cold
   The PMOS source had 0.12 V across its top device and followed the supply by 0.9 %/V. Longer top
   devices and wide cascodes give it 0.16 V.

Phase margin of the reference's loops
   The loop-gain bench (Middlebrook's double injection at 0 V probes in the schematics) gave the
   reference's error-amplifier loop 30 to 35 degrees and the regulated cascode of its output mirror 30 to
   46 degrees. The error amplifier's compensation capacitor to vdd is now 2.4 pF instead of 0.6 pF, and
   each regulated cascode's gate has 38 fF to vss. With the mirrors and the amplifier's input pair
   enlarged against noise, the margins are 52 to 58 and 72 to 77 degrees at the three corners
   (``loopgain`` bench), and the DAC's loops, the filter drivers' included, hold at least 51 degrees
   (the NMOS sink's regulated cascode with the calibration cell on, at fast_hot) and the bias 103.

Noise of the DAC current
   The bit multiplies every noise of the DAC current, so the budget counts it in operation: 0.35 of the
   static in-band figure (20 Hz to 20 kHz, DAC held in one state) and the white density from 200 kHz to
   1.28 MHz over the band, added in power, at most 40 uV (``dac_noise`` row, ``dacnoise`` bench). The first
   cut gave 362 uV static, 882 nV/rtHz white and 178 uV effective at typical. A third of the static
   power came from the reference core's mirror device xm19, whose current error the core amplifies by
   about 1.7 (the ratio of the two branch impedances to their difference, set by the 54 mV of delta VBE),
   and another third from the error amplifier's 8 um2 loads. The white floor came from the core's
   resistors and the amplifier's thermal noise and stayed flat to about 2 MHz.

   The design now takes the flicker cut from area and the white cut from a filter. The core and output
   mirrors are 512 um2 each instead of 32 um2, the amplifier's input pair 576 um2 and its loads 256 um2,
   the reference's NMOS output mirror 32 um2, and the regulated cascodes' pull-ups 8 um2. The DAC's output
   gates are driven through RC filters of about 0.8 kHz (PMOS line, 2 MOhm rhigh and 100 pF to vdd) and
   0.7 kHz (NMOS line, 4 MOhm and 60 pF to vss), which remove the reference's white floor and its flicker
   above the corner. The filters' own kT/C then sets much of what is left, so the capacitors are sized by
   it. Larger amplifier loads (1,024 um2) and larger regulation amplifiers cost too much loop margin
   (reference loop 39 to 41 degrees, DAC regulation loops 17 to 23 degrees) and were not kept.

   Figures of the ``dacnoise`` bench (``signoff sim signoff/sadrctrim.toml dacnoise --corner CORNER``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Static in band
        - White, 200 kHz to 1.28 MHz
        - Effective
        - Largest parts
      * - typical
        - 79.3 uV
        - 121 nV/rtHz
        - 32.6 uV
        - xm19 of the reference 37, filter resistors 29 and 25, DAC output xm3 24
      * - slow_cold
        - 78.0 uV
        - 122 nV/rtHz
        - 32.3 uV
        - xm19 34, filter resistors 26 and 24, xm3 23
      * - fast_hot
        - 94.5 uV
        - 130 nV/rtHz
        - 37.9 uV
        - xm19 42, filter resistor 29, xm3 25, amplifier loads 23 each

   The split is about 85% flicker and filter noise in the static figure (0.35 of it gives 28 to 33 uV)
   and 17 to 18 uV from the white density, which the DAC's output devices set. The bench prints the
   root-sum-square of the per-term entries of ngspice's ``noise2`` listing next to the total; the two
   agree within 1% at typical and slow_cold and the parts exceed the total by 10% at fast_hot, where
   correlated parts cancel. The per-device entries of the same listing are not rms figures and are not
   used.

Step collapse of a density run at slow_cold
   With the filter drivers in the DAC, the zero-input density run at slow_cold stopped with "timestep
   too small" at 57.24 us, at a clock edge near the end of its record (``signoff sim
   signoff/sadrctrim.toml density --corner slow_cold``). The other three runs of the same bench finished.
   A run that stops this way is now run once more at half TMAX (2 ns), the accuracy study's cross-check,
   whose densities came within 0.0005 FS of the 4 ns set's at typical, and the bench says so in its
   log. A second stop still fails the bench.

Filter capacitors slewed by the DAC's own diode
   A 60 pF filter capacitor charged by the 4 uA of the DAC's diode took about 7 us to reach its voltage
   and settled with C/gm of about 1.4 us, so the DAC current was still tens of percent off at the end of
   the 16 start-up periods. Each filtered line is now driven by a diode that carries eight times Idac (a
   PMOS diode fed by an 8x copy of the NMOS input diode, and an NMOS diode fed by an 8x copy of the PMOS
   input diode), and a start-up bypass shorts both filter resistors until a timer (a current of about
   Idac/64 into 2.6 pF) opens it 18 to 25 us after power-up. The DAC current is within 0.6% of its final
   value 7.25 us after the supply starts at typical and fast_hot and within 4% at slow_cold, within 0.3%
   at 8 us, and the bypass leaves less than 0.1% when it opens. The two 8 Idac paths add 64 uA, so the
   bias, reference and DAC draw 114 uA at typical against 49 uA before.

Reference start-up with the enlarged mirrors
   The reference's mirror gates now carry about 20 pF, and the start-up device pulled them down through
   the amplifier's 2 uA tail. At slow_cold the reference's outputs then settled 5.3 us after the supply
   (``startup`` bench) instead of 1.2 us, the DAC followed about 2 us later, and the loop stayed
   saturated for the first 15 periods of the density window under a 0.5 FS input (``density_settled``
   0.0039 FS at slow_cold). The start-up device now pulls the gates to vss through a 0.5/16 um channel.
   A 1/4 um device overshot the outputs by 200%. The ``startup`` bench gives 3.8, 4.3 and 3.6 us at
   typical, slow_cold and fast_hot.

Supply coupling through the filters' parasitics
   The PMOS line must follow vdd above its corner, so every capacitance on it that goes to vss turns
   supply ripple into DAC current. The rhigh body of the PMOS line's resistor (about 40 fF to the
   substrate against 40 pF) gave 1.2 %/V at 20 kHz, and a 16 um NMOS bypass switch 0.5 %/V. The PMOS
   line's resistor sits on an n-well at vdd, its bypass is a 64 um PMOS in its own well on the diode side
   with a 16 um NMOS beside it for slow_cold, and the NMOS line keeps NMOS parts only. The ``dac`` bench
   gives 0.18, 0.24 and 0.24 %/V at typical, slow_cold and fast_hot.

Gate leakage across the filter resistor
   A 576 um2 PMOS output device pulled 1.7% of its current out of balance with the NMOS side at fast_hot,
   because its gate current flows through the 2 MOhm filter resistor. The output device stays at
   256 um2, and the resistor at 2 MOhm.

Power-on timer without a Newton operating point
   The timer node was driven only by a current source, and gmin stepping pulled it through the inverter's
   threshold, so the model bench's servo deck fell back to a transient operating point with the bypass
   half open. A PMOS that latches the timer high once the bypass opens gives the operating point by
   Newton and one clean edge.

Headroom at 1.08 V and -40 C
   Node voltages of the operating point at slow_cold (ss, 1.08 V, -40 C), with the virtual grounds at
   vcm (0.54 V):

   .. list-table::
      :header-rows: 1

      * - Branch
        - Devices from the supply down
        - Voltage across each
      * - reference core and output mirrors
        - M17 (M21, M24), cascode M18 (M22, M25) above va
        - 0.187 V, 0.119 V
      * - DAC PMOS source, steered
        - M3, cascode M4, switch M6, to vcm
        - 0.164 V, 0.324 V, 0.052 V
      * - DAC NMOS sink, steered
        - switch M15, regulated cascode M11, M12
        - 0.012 V, 0.154 V, 0.373 V
      * - PMOS filter-driver diode
        - M36, cascode M37, R4, regulated cascode M34, M35
        - 0.163 V, 0.381 V, 0.082 V, 0.080 V, 0.373 V
      * - NMOS filter-driver diode
        - M38, cascode M39, cascode M40, M41
        - 0.164 V, 0.461 V, 0.083 V, 0.373 V

   M34 and M40 sit near the edge of saturation there. Both are inside diode loops or regulated, so
   the current is set by M35 and M41, whose 0.37 V is well above their saturation voltage. The output
   devices were kept at W/L 4 (PMOS) and 0.375 (NMOS, length 16 um): W/L 8 for the PMOS raised the
   line to 0.58 V, where neither bypass device conducts enough at slow_cold, and 8 um NMOS devices moved
   the limit's level over Idac R to 1.179 at fast_hot, below its row.

Calibration input at fast_hot (open)
   In calibration mode under a full-scale input, the transistor modulator at code 7 gives a density of
   0.0195 FS at fast_hot against 0.0313 expected (``signoff sim signoff/sadrctrim.toml density --corner
   fast_hot``), while typical and slow_cold give 0.0327 and 0.0298. The DAC's two calibration cells give
   0.033 and 0.036 of Idac there (``dac`` bench), so the cells are not the cause. At code 7 and fast_hot
   v1's swing reaches the search-edge limit, which acts in calibration mode, and the model bench reports
   the limit acting at code 7 at fast_hot as well. The limit's level over Idac R fell from 1.246 to
   1.232 at fast_hot when the DAC's NMOS mirrors and the limit's copies of them became 6/16 um, so the
   limit now clips the swing that it cleared before. The row is on the pending list.

Supply rejection at the low-supply crossings (open)
   At fast_hot_low and slow_passives_fast the DAC current moves by 0.35 and 0.43 %/V (``make crossings``),
   against 0.18 and 0.45 %/V before, and the PSRR bench gives 48.8 and 46.7 dB on the worst of four
   mismatch samples (53.5 and 43.2 dB before). The filtered gates no longer follow the diodes above the
   corner, so the output stage's own drain-voltage effects show, and at ff, 1.08 V and 105 C the NMOS
   output devices sit at the edge of saturation. A shorter reference cascode bias resistor (680, 560 and
   440 um of rppd against 800 um) left the figure at 0.35 %/V, so the reference's cascodes no longer set
   it. The attempts are in ``doc/attempts/crossing_supply_rejection.rst``, and the case is on the pending
   list.

Common mode in calibration mode
   In calibration mode the sensor's common mode reaches vcm through the midpoint switches, and vcm has
   about 90 kOhm behind it, so at slow_cold vcm moves from 0.555 to 0.586 V with a 0.6 V sensor common
   mode (``offset`` bench decks). No row is moved by it at the three corners.

Comparator and second integrator
--------------------------------

Comparator hysteresis
   The StrongARM drove the NAND latch directly. The latch's state changed the load on the regenerative
   nodes through the NAND gates' Miller capacitance, so the decision followed the previous bit for inputs
   up to 5 mV. Two small inverters per side now isolate the latch, and the comparator resolves 0.5 mV in
   0.8 ns at typical and 1.8 ns at slow_cold.

Newton stalls at the comparator decision
   Even with the node capacitance, runs stopped at the comparator clock edge (about 205 ns into the
   period), where the StrongARM regenerates from a millivolt input. Its inner nodes had no wire load in
   the schematic. Estimated loads of 5 fF on both drains of the input pair, the tail and both outputs let
   every run of the density bench finish at typical, and the decision still takes under 2 ns.

Comparator reset under the summer's kick
   The comparator clock was phase 2 delayed through a long-channel inverter, so it fell 0.6 to 1.1 ns
   before phi1e rose (slow_cold to fast_hot) and about 5.4 ns after phase 2 fell. The StrongARM reset
   while the summer's switches kicked its inputs. The clock is now the NOR of the delayed phase 2 and the
   buffered clock, so it falls on the clock edge itself, before phase 2 falls. It falls 6.5 to 7.7 ns
   before phi1e rises (``clock`` bench, ``clock_comparator_margin`` row at every corner), and its rising
   edge still waits about 3.4 ns behind phase 2 for the charge sharing. The ``comparator`` bench runs the
   summer, comparator and latch with the DAC as load over 64 periods of +-1 mV at v1, held and
   alternating: no wrong decision and no edge outside the decision window, 0.95 ns from the clock to
   the bit at typical (``signoff sim signoff/sadrctrim.toml comparator --corner typical``).

Loop break of the common-mode feedback
   A 1 MH inductor that held the common-mode node at its DC level resonated with its 0.3 pF near 300 Hz
   and gave a false crossover. The bench ties that node to its DC level through 1e15 Ohm instead.

First integrator layout
-----------------------

Phase margin lost to routing
   The first drawn version gave 53 degrees at typical on the extracted netlist, against 65 on the
   schematic. Long parallel tracks coupled OTA1's first-stage and output nodes. The Metal4 spines now sit
   next to the amplifier's devices, and the spines that lie side by side were chosen so that no
   sensitive pair runs together. The worst margin is 56.8 degrees (fast_hot, code 15), which is thin
   against the 55 degree limit (``signoff run signoff/integrator1.toml``).

Resistor extraction block
   Magic writes the kit's rppd without its EXTBlock layer (111/0), so LVS did not see the resistors. A
   short KLayout step (``layout/extblock.py``) adds it to each rppd cell of the GDS.

Vias on narrow fingers
   The generator's vias on fingers narrower than 0.8 um broke the Metal2 spacing rule, so those fingers
   take their vias below the device.

Operating point of the extracted netlist
   The default sparse solver took 140 s for each operating point of the extracted first integrator, and
   KLU 4 s with the same figures, so the drawn deck uses KLU (it runs no noise analysis, which KLU breaks).
   At slow_cold the operating point needed ngspice's transient fallback, which took about 90 s there. The
   deck now reaches it by Newton after a continuation (Operating point of the integrator bench, below).


Modulator period doubled on the extracted netlist
   Magic's netlist keeps every finger and every resistor segment as its own instance (333 transistors
   and 256 rppd segments, against about 100 and 20 in the schematic). With it the density bench took
   20.1 CPU s per period at typical, against 9 on the schematic (``signoff sim signoff/sadrctrim.toml
   density --corner typical``, four runs sharing the machine), which would take CI past its time limit.
   The densities were 0.0000, +0.4912 and -0.4907 FS, with no bit edge outside the decision window.
   The models configuration therefore simulates a reduced extraction (``layout/reduce.py``, run by
   ``make layout``). It drops dummies whose terminals are all on vss, joins series rppd segments into
   sections of about 400 um (the coupling of each removed node is shared between its section's ends by
   its position), and eliminates the 256 floating nets by the star-mesh transform, which is exact for
   nodes that only capacitors reach. Parallel fingers become one device of multiplicity m (see below). Series coupling through
   the floating nets leaves 4,242 of the 8,403 fF that Magic lists as wiring capacitance. The analog
   configuration of the first integrator still judges Magic's own netlist.

   The integrator bench at typical and code 15 (differential and common-mode phase margin, sparse
   solver) gave:

   ============================================ ============ ============
   netlist                                       differential common mode
   ============================================ ============ ============
   Magic's extraction                            64.9 deg     52.4 deg
   dummies dropped                               64.9 deg     52.4 deg
   fingers merged into one device each (ng)      66.5 deg     53.0 deg
   sections, fingers merged by multiplicity (m)  64.6 deg     53.4 deg
   resistors joined whole                        62.6 deg     53.3 deg
   resistors in 400 um sections                  64.6 deg     53.4 deg
   ============================================ ============ ============

   Joining each resistor into one instance lumps the Rg and divider bodies at their ends and costs
   2.3 deg, which the sections recover. Merging fingers into the kit's multi-finger device read 1.5 deg
   high and stopped the operating point at slow_cold (see the next note). A 12-period run of the modulator took 242 CPU s on Magic's netlist
   and 158 s with sections, under the same load. The PSRR bench's worst sample at typical read 57.99 dB
   on the reduced netlist with the sparse solver and 59.09 dB on Magic's netlist with KLU, so the reduced
   figure is the lower one.

Fingers merged by multiplicity
   The first reduction kept every finger, because merging the fingers of a device into the kit's
   multi-finger form (total w, ng fingers, summed junction areas and perimeters) read the phase margin
   1.5 deg high. The cause is the kit's model, not the merge: a single 4u/0.25u PMOS finger times 48
   and one device of w=192u with ng=48 and the summed junctions carry the same current, but the latter's
   drain capacitance reads 19% low (1 MHz AC at typical, a deck of two devices). One instance with the
   finger's w and l, m=48 and the fingers' mean junction area and perimeter gives the same current and
   capacitance to ten digits. layout/reduce.py now merges the parallel fingers of equal width and
   length that way, which leaves 93 of 331 transistors. The integrator bench at typical
   (``signoff sim signoff/sadrctrim.toml integrator1 --corner typical``) then read 64.57 and 53.43 deg at
   code 15, against 64.6 and 53.4 deg with the fingers apart, and each run took 20 s against 33 s. A
   48-period modulator deck at typical took 393 CPU s against 667 s with the fingers apart, both under
   the same load. The density bench at typical (``signoff sim signoff/sadrctrim.toml density --corner
   typical``, on a loaded machine) gave 0.0000, +0.4927, -0.4922 and +0.0313 FS in calibration mode,
   the same four densities as with the fingers apart in the CI run of commit cf71a7c, with no bit edge
   outside the decision window, at 8.9 CPU s per period. The kit scales the threshold and mobility mismatch of an instance by 1/sqrt(m w l),
   which is the statistics of the fingers' mean, while its width deviation is drawn once for the merged
   instance.

KLU on the reduced extraction
   Magic ties each floating net to ground through 1e15 Ohm. With these resistors in the reduced netlist,
   KLU gave wrong AC results while the operating point was right: the common-mode loop of the integrator
   bench crossed over near 900 MHz or read 32 deg in place of 53, and one variant's loop crossover read
   0.7 MHz in place of 20 MHz. The sparse solver gave the right figures. Eliminating the floating nets
   made KLU and the sparse solver agree at typical (64.57 and 53.43 deg, code 15), but KLU then stopped
   the operating point of one PSRR mismatch sample at slow_cold ("timestep too small" in the transient
   fallback), which the sparse solver found. The decks of the models configuration therefore use the
   sparse solver, which takes 33 s for the integrator bench at one code on the reduced netlist. The
   analog configuration keeps KLU on Magic's netlist, where the sparse solver took 140 s for each
   operating point and gave the same figures (64.94 and 52.39 deg at typical, code 15). The integrator
   bench's sweeps stop at 200 MHz, ten times the loop crossover.

Transient fallback on the extracted netlist
   On the extracted netlists, ngspice's own short transient fallback stops with "timestep too small"
   where Newton and stepping fail (the limit-off bench's two integrators at typical, the integrator bench
   at slow_cold). Every deck that places the first integrator with its 5 MOhm DC paths takes the
   explicit 500 us fallback. With it the limit-off bench now also finds its operating point at slow_cold.
   With the fingers merged, the fallback with the supplies switched on at once failed in two PSRR
   mismatch samples at slow_cold (``signoff sim signoff/sadrctrim.toml psrr --corner slow_cold``). In
   sample 6 it stopped with "timestep too small" and then hung, and sample 14 hung, until the bench's
   30-minute time-out. A fallback that
   ramps the supplies over its first 100 us found both (56.81 and 54.65 dB, rerun of the two decks), so
   the PSRR deck uses it, as the offset deck already did. The other 14 samples gave 55.34 to 58.76 dB.
   The decks now keep this fallback for the start of a continuation only (entries below).

Operating point of the integrator bench
   At slow_cold (``signoff sim signoff/sadrctrim.toml integrator1 --corner slow_cold``) Newton, gmin
   stepping and source stepping all failed with the bench's 5 MOhm DC paths closed from the start, so
   every analysis took the 500 us transient fallback. Its node voltages were right but its currents were
   not DC (114.97 against 115.66 uA of supply current at code 0). With the paths open gmin stepping
   converges, so the deck brings them in by a DC sweep of their strength from 0 to 1. At zero strength a
   series source in each path takes all of v1, and a 1 MOhm differential clamp that fades out over the
   sweep holds v1. Newton then starts from the sweep's end through nodesets on the ports and on OTA1's
   inner nets (the extraction's names). The ports alone are not enough, and nodesets at zero make gmin
   stepping fail, so they are left out until the sweep has ended. The deck stops when its operating
   point lies more than 1 mV from the sweep's end. The margins and gains are unchanged at all three
   corners, and a run takes 6 s in place of 50 s.

Operating point of the resonator and calibration-isolation benches
   The same continuation now gives these decks their operating points. The resonator deck had ngspice's
   own 10 us fallback at slow_cold, which left v1 0.88 mV off balance; zero_sqrt_rc reads 11.367067
   against 11.367068 Hz s^0.5. The calibration-isolation deck runs the continuation once in each mode and
   reads 109.331 against 109.332 dB.

Operating point of the PSRR and offset benches (open)
   With the earlier DAC the continuation also gave every operating point of the PSRR and offset decks.
   It showed that the ramped 500 us fallback is not exactly the DC solution: at slow_cold PSRR sample 6
   read 56.81 dB against 57.05 dB by continuation (its node voltages agreed within 25 uV, its supply
   current did not), and offset sample 9 read 0.0031036 FS against 0.0000185 FS. With the filter drivers
   in the DAC, the continuation's final Newton point at fast_hot mismatch sample 10 lay 17 mV of v1 from
   the sweep's end (8.5 mV on each side), and both decks stopped there even with nodesets on the
   reference's and the DAC's nets (``signoff sim signoff/sadrctrim.toml psrr --corner fast_hot``). The two
   decks therefore keep the ramped fallback for now, with its small errors, until the second solution
   near the sweep's end is understood.

Operating point of the limit bench
   With the limit on, Newton and every stepping fail at slow_cold. A continuation from the limit's off
   state through nodesets on the limit's nets converged with the earlier DAC, but not with the filter
   drivers in the DAC, even with nodesets on the DAC's nets as well. The deck keeps ngspice's transient
   fallback there, and that state is the right one for its figures: they are read at the end of 100 us
   transients, and the deck checks that the input leg has settled to DC within 0.1%. The level over Idac R
   reads 1.2338 at slow_cold (``signoff sim signoff/sadrctrim.toml limit --corner slow_cold``), inside the
   1.2317 to 1.2397 of the three corners.

Operating point of the limit-off bench
   At slow_cold the 500 us fallback did not end at DC, and the bench stopped. Its two integrators now take
   the continuation, and Newton from the sweep's end needs nodesets on the inner nets of every block (both
   OTA1s, the three bias cells, the limit, the reference and the DAC, the filter drivers' nets included).
   At slow_cold it reads a gain change of -8.9e-9 dB, 0.098 dB taken from a 50 dB PSRR and 0.00027 nA of
   leakage.

Model and calibration logic
---------------------------

Logic larger than planned
   The plan allowed about 1,500 cells for the calibration logic. A first form with a parallel multiplier
   for each FIR tap and 58-bit costs reached 7,300 cells, and the kit's OpenROAD flow then took 87 minutes
   on one core. The logic now shares one shift-add multiplier between the FIR, the variance and the rise
   test, keeps eight circulating partial sums in a transposed FIR, restarts the decimator's phase in place
   of zeroing its registers (the three combs cancel what the sinc3 held before, and the 13-sample discard
   covers the FIR's memory), and truncates the cost to 22 bits. Yosys gives 3,308 cells on the kit's
   typical library, and the flow run (``signoff sim signoff/sadrctrim.toml flow --corner typical``) took
   15 minutes of wall time and 26 CPU-minutes on two threads, three quarters of it in detailed routing.
   The setup slack was 231 ns and the hold slack 0.06 ns at the fast library, with no violation.

Tau by code lost to a split log line
   The model bench read each code's time constant from the ngspice log, where a singular-matrix warning
   printed between a figure's name and its value dropped code 6 at typical. The deck now also writes its
   figures to a file of its own, which the bench reads.

Model bench without an operating point at slow_cold
   The first-integrator decks balanced only half the DAC's static current (0.4 V differential against
   the 0.8 V full scale), so the DC servo had to carry about 2 uA from the start. Newton failed with the
   servo's loop closed, and the transient fallback cannot move the servo's 1 F filter. The input now
   carries the full-scale balance around vcm, and a servo deck sweeps the servo's strength from 0 to 1.
   Its last point is the nodeset of the integrator and tau decks, which fail if an operating point comes
   from the transient fallback.

Model's DAC noise with an assumed corner
   The model applied the DAC current's noise as one process with an assumed 2 kHz corner. It left out the
   white floor that reaches past fs/2, which the bit folds into the band. The model bench now runs the
   DAC-noise deck at its corner and fits its spectrum up to fs/2 as a white part and one flicker section a
   decade, with the fit printed against the spectrum. Both parts move Idac R, so the bit multiplies them.
   One section a decade ripples by about 6% against a pure 1/f, so the fit reads 2 to 3% high in the band.

Limit deck's operating point at slow_cold (open)
   Newton fails with the limit cell in calibration mode, and the deck converges without it. A sweep of
   the calibration enable from 0 to vdd is not a clean continuation, because the DAC's outp current drops
   near mid-rail. The deck's figures come from 100 us transients after the fallback.
