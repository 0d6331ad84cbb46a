# sadrctrim

sadrctrim is the acquisition channel of an industrial vibration and acoustic monitoring chip in IHP SG13G2.
It is a hybrid continuous-time/discrete-time, second-order, single-bit, feedforward delta-sigma modulator
clocked at 2.56 MHz (OSR 64 over a 20 kHz band). Its first integrator is active-RC with a 4-bit capacitor
array, and a search at start-up trims the integrator's RC time constant, which spreads by -20 to +23% over
process and temperature. The technique follows A Mixed CT/DT ΣΔ ADC with Capacitor Digital
Self-Calibration for RC Spread Compensation (Acta Electronica Sinica, 2011), section 3.2.

The IP runs from one 1.2 V supply (1.08 to 1.32 V) from -40 to 105 C. The input is differential, 0.8 V peak
full scale, around a 0.6 V common mode.

```
 inp ─R/2─┬─R/2─┐                                  ┌── b1 ──┐
          ○ cal │  ┌─────────────┐ v1  ┌────────────┐ v2    ▼
 inn ─R/2─┬─R/2─┼──┤ OTA1 + array├──┬─►│ SC integr. ├──┴─ b2 ─►(passive sum)─► StrongARM ─► SR latch ─► bit
          ○ cal │  │ (active RC) │  │  │ OTA2, c2   │                                           │
                │  └──────▲──────┘  │  └─────┬──────┘                                           │
                │         │◄── Rg ──┼── 1/20 ┘ (resonator)                                      │
                └─────────┴──────── 1-bit current-steering DAC, Idac/32 calibration cell ◄──────┘
 clk ─► clock generator: phi1, early phi1e, phi2, comparator clock
 bias: beta multiplier with start-up ─► every block;  reference: bandgap core, Idac = Vref/Rdac
 bit ─► decimator ─► noise estimator ─► search ─► code[3:0] ─► array   (not built yet)
```

## Results

The table below is the `spec/table.md` that `signoff run signoff/sadrctrim.toml` wrote in a CI run of this
version (`bash .ci/run` in a clean clone, 29 minutes on 8 cores). "Where" names the corner (and code or
mismatch sample) of the worst figure. Every transistor figure comes from the schematic netlists, since no
layout is drawn yet, and the model and logic rows are not built yet. Rows that are not met are on
`signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors: zero-input density before any trim, sinc2-weighted over 128 bits after settling | at least -0.01, at most 0.01 |  | FS |  |  |  | not measured |
| Transistors: sum of the +0.5 FS and -0.5 FS densities | at least -0.01, at most 0.01 |  | FS |  |  |  | not measured |
| Transistors: gain error from the +0.5 FS and -0.5 FS densities (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| Transistors: power from the supply | at most 0.5 | 0.26883 | mW | typical | 0.26883 | 0.26883 | met on the schematic |
| Transistors: zero-input density after a 1.25 FS overload of 64 clock periods | at least -0.01, at most 0.01 | -0.015137 | FS | typical | -0.015137 | -0.015137 | missed on the schematic |
| First integrator: OTA DC gain in its loop, both end codes | at least 60 | 71.006 | dB | fast_hot code=0 | 71.006 | 83.711 | met on the schematic |
| First integrator: differential loop phase margin, both end codes | at least 55 | 59.208 | deg | fast_hot code=15 | 59.208 | 80.312 | met on the schematic |
| First integrator: common-mode feedback loop phase margin, both end codes | at least 45 | 63.173 | deg | fast_hot code=15 | 63.173 | 65.147 | met on the schematic |
| First integrator with DAC: least differential PSRR from 10 Hz to 20 kHz | at least 50 | 55.017 | dB | slow_cold sample 3 | 55.017 | 60.933 | met on the schematic |
| First integrator with DAC: least differential PSRR from 10 Hz to 20 kHz (stretch) | at least 60 | 55.017 | dB | slow_cold sample 3 | 55.017 | 60.933 | missed on the schematic (stretch) |
| Array: time constant rises with every code step (1 when true) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| Array: least time-constant step | at least 2 | 2.7599 | % | typical | 2.7599 | 2.7599 | met on the schematic |
| Array: largest time-constant step | at most 5 | 4.4951 | % | typical | 4.4951 | 4.4951 | met on the schematic |
| Array: time constant at code 0 below that at code 8 | at least 22 | 26.453 | % | typical | 26.453 | 26.453 | met on the schematic |
| Array: time constant at code 15 above that at code 8 | at least 22 | 23.152 | % | typical | 23.152 | 23.152 | met on the schematic |
| Second integrator: differential loop phase margin in the integrating phase | at least 55 | 76.365 | deg | slow_cold | 76.365 | 110.17 | met on the schematic |
| Second integrator: common-mode feedback loop phase margin | at least 45 | 99.06 | deg | fast_hot | 99.06 | 112.02 | met on the schematic |
| Bias: time from the supply reaching 90% to every bias current within 5% of its final value | at most 20 | 1.9199 | us | slow_cold | 0.99179 | 1.9199 | met on the schematic |
| Model after calibration: SNDR for a -6 dBFS 1 kHz tone, thermal noise from .noise (an estimate) | at least 70 |  | dB |  |  |  | not measured |
| Model after calibration: peak SNDR (stretch) | at least 76 |  | dB |  |  |  | not measured (stretch) |
| Calibration logic on the model: chosen code against the exhaustive optimum | at most 1 |  | codes |  |  |  | not measured |
| Model against transistors: largest difference of the three densities | at most 0.01 |  | FS |  |  |  | not measured |
| Logic: failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Logic: outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Logic: worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Logic: worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Logic: routing and design-rule violations after the flow | at most 0 |  |  |  |  |  | not measured |
| Transistors: density in calibration mode under a full-scale DC input, 1/32 FS within 1% FS | at least 0.02125, at most 0.04125 |  | FS |  |  |  | not measured |
| First integrator: input-to-output gain in normal operation over that in calibration mode, least from 10 Hz to 20 kHz | at least 90 | 102.12 | dB | slow_cold | 102.12 | 111.15 | met on the schematic |
| DAC: Idac times the input resistance, 0.4 V within 3% | at least 0.388, at most 0.412 | 0.39822 | V | fast_hot | 0.39822 | 0.40055 | met on the schematic (stretch) |
| DAC: supply sensitivity of the DAC current up to 20 kHz, worse bit state | at most 0.3 | 0.2165 | %/V | slow_cold | 0.13795 | 0.2165 | met on the schematic (stretch) |
| Sampling instant to DAC switching through the summer, comparator and latch | at most 30 | 12.861 | ns | slow_cold | 9.339 | 12.861 | met on the schematic (stretch) |
| Resonator zero frequency times the square root of the input RC product | at least 11, at most 11.8 | 11.377 | Hz s^0.5 | typical | 11.377 | 11.381 | met on the schematic (stretch) |
| Clock generator: phase 1 falls after the early bottom-plate phase (positive when in order) | at least 0 | 0.722 | ns | fast_hot | 0.722 | 1.0997 | met on the schematic (stretch) |
| Clock generator: least non-overlap gap between the phases | at least 3 | 6.1963 | ns | fast_hot | 6.1963 | 6.992 | met on the schematic (stretch) |
| Calibration switches (midpoint and calibration resistor): on-resistance at 0.6 V | at most 1100 | 857.75 | Ohm | slow_cold | 219.21 | 857.75 | met on the schematic (stretch) |
| Calibration switches (midpoint and calibration resistor): largest on-resistance from 0 to vdd | at most 2000 | 929.3 | Ohm | slow_cold | 300.52 | 929.3 | met on the schematic (stretch) |
| Calibration switches (midpoint and calibration resistor): off leakage at 0.6 V with 0.4 V across it | at most 5 | 2.1113 | nA | fast_hot | 0.0022873 | 2.1113 | met on the schematic (stretch) |

The transistor run of the whole modulator at typical (`make run`, which is `signoff sim
signoff/sadrctrim.toml density --corner typical`) gave these sinc2 densities over 128 bits after 16
start-up and 64 settling periods, with the code forced to 7:

| input | density (FS) |
|---|---|
| zero | -0.0254 |
| +0.5 FS | +0.5073 |
| -0.5 FS | -0.5522 |
| calibration mode, +1 FS at the input | +0.0386 (1/32 = 0.0313 expected) |

It took 4.0 s per clock period with the four runs in parallel on an otherwise idle machine, and 7.7 s per
period inside the CI run, where the three corners share the cores. The zero-input and symmetry figures miss
their 1% FS limits at typical, and at slow_cold and fast_hot these transients stop at a clock edge with
"timestep too small", so they give no figure. Both are open and listed on the pending list.

## Set-up and use

The project needs the machine's IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with NumPy,
and `signoff`, the sign-off command installed on the machine (read `signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the
pending list `signoff/pending`, which says why.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make run` | installs the test tools, builds the netlists from the schematics and runs the modulator on transistors at typical, printing its three densities |
| `make test` | installs the test tools, runs the unit tests and then `signoff run signoff/sadrctrim.toml` whole |

`make loop` reruns the loop design script (about six minutes), which rewrites `loop/tables.md` and
`loop/ratios.toml`. CI runs `.ci/run`, which builds everything from source, runs `make test`, prints the
time of each bench and prints `signoff/pending`.

## Loop design

`loop/loop.py` designs the loop with a behavioural model and writes its tables to `loop/tables.md` and the
ratios that the circuit uses to `loop/ratios.toml`. The figures in this section come from its last run
(`make loop`, behavioural model, no corner). The design is k1 = 0.404 at code 7, k2 = 0.172,
b2/b1 = 2.33 and resonator zeros at 11.5 kHz (a 1/20 rppd divider at v2 and Rg = 418 kOhm, 8.7 MOhm in all).
The -6 dBFS tone reaches about 73 dB of SQNR, with 8% of T allowed for excess loop delay.

The calibration measure is a sinc3 decimator by 16 followed by a 32-tap FIR by 4, flat within 0.01 dB to
15 kHz and -0.36 dB at 20 kHz. A record is 262,144 periods, 13 decimated samples are discarded after every
code change, and the search stops at a rise of 25%. During the search only, a c2 capacitor of 0.0487 of Ci
feeds the bit into the second integrator with the bit's own sign. It raises the first integrator's swing in
the search above that of a full-scale tone, so that the clipping of OTA1 ends the search just above the RC
product that is nominal.

The contrast criterion of the plan is not met. No loop of this form gives codes two steps from the
minimum that differ by more than three times the scatter of the measure: the best design gives a contrast of
0.1 to 1.9 (loop tables, table c). A single-bit loop of this form sees its RC product only through the
resonator zeros and the c2 path, and both move the in-band noise by less than the 3 to 5% scatter of a
0.1 s record. In the behavioural model the search still lands within two codes of the exhaustive optimum at every RC
for most seeds (single seeds stop at codes 7 and 11), with 71.5 to 72.3 dB at -6 dBFS. The attempts are recorded in `loop/attempts.md`.

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics, one block each |
| `spice/` | hand-written levels above: the first integrator and the modulator |
| `benches/` | ngspice benches and the modulator's transient bench |
| `python/sadrctrim/` | measurements: bit density, FFT SNDR, the calibration measure |
| `loop/` | loop design script, its tables, ratios and attempts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review and design notes |
