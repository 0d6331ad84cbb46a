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
   each regulated cascode's gate has 38 fF to vss. The margins are now 56 to 59 and 71 to 74 degrees at
   the three corners (``loopgain`` bench), and the DAC and bias loops hold 66 and 103 degrees.

Reference headroom at slow transistors with fast passives (open)
   At ss, 1.08 V and -40 C with the bcs resistor corner (``make crossings``), the DAC's supply
   sensitivity is 0.445 %/V and one of four PSRR samples gives 43.2 dB. The fast resistors raise Idac by
   23%, and the reference mirror's PMOS cascodes keep only 90 to 98 mV of drain-source voltage, so they
   stop acting as cascodes. Sharing the 0.30 V between vdd and va more evenly (a higher cascode bias)
   should mend it. It is listed on the pending list until it is run.

Reference noise sets the SNDR (open)
   The model bench's ``.noise`` run of the first integrator with its DAC, reference and bias (DAC held in
   one state, 20 Hz to 20 kHz, sparse solver) gives 375 uV rms at the input at typical, against the 30 uV
   budget. Fitted as white plus 1/f, it is 122 uV white (about 860 nV/rtHz) and 347 uV of flicker noise.
   99.9% of the power comes from reference, DAC and bias devices, a third of it from the reference's PMOS
   xm19 and a further third from xm13 and xm12. The input resistors and OTA1 give about 13 uV. This noise
   moves Idac, so in operation the bit multiplies it. The model applies it to Idac R as a low-frequency
   process, and the -6 dBFS tone then reads 66.0 dB, since the noise modulates the tone. Added at the input,
   as the static ``.noise`` reads it, it would give 57.9 dB. In the model the tone's noise and distortion
   power is about 1.9e-8 V^2, of which the loop itself gives about 4e-9 V^2 (73 dB without noise), so the
   reference's part must fall about fourfold in power (larger or longer core devices, or a filter between
   the reference and the DAC's mirror gates) before the 70 dB row can be met. The circuits are not changed yet.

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
   At slow_cold the operating point needs ngspice's transient fallback, which takes about 90 s there.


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

Model bench at slow_cold (open)
   The model bench's decks of the first integrator with a DC servo (a 1 F filter that holds v1 at vcm
   without loading the 10 kHz transfer) find no operating point at slow_cold. Newton and stepping fail,
   and the 500 us transient fallback stops with "timestep too small" at the reference's pnpMPA, with the
   supplies switched on at once or ramped over 100 us. The servo's filter hardly moves within the
   fallback, so its end point is probably far from the DC solution (not yet shown). The tau deck now checks its first operating
   point and stops there, so the bench fails within minutes and prints no figure at slow_cold. A servo
   that settles within the fallback, or time constants taken from the extracted capacitors, should mend it.
