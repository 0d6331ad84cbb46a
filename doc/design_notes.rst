Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the fix that the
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
   1e12 Ohm shunt at every node alike. A capacitance of 1 fF at every node (``cshunt``), the least wire
   load of any net, let the same decks finish. A gmin of 1e-10 S also let them finish, but its current
   discharged the floating summing and virtual-ground nodes and moved the densities by 2 to 5% FS, so it
   is not used. The integration method is Gear with reltol = 1e-3.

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

Loop break of the common-mode feedback
   A 1 MH inductor that held the common-mode node at its DC level resonated with its 0.3 pF near 300 Hz
   and gave a false crossover. The bench ties that node to its DC level through 1e15 Ohm instead.
