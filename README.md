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

The table is written by the sign-off run of CI (`signoff run signoff/sadrctrim.toml`) into
`spec/table.md`, and the figures below were copied from the run named in each row. Every transistor figure
comes from the schematic netlists (no layout is drawn yet). The model rows are not built yet.

RESULTS_TABLE

The transistor run of the whole modulator at typical (`make run`, which is `signoff sim
signoff/sadrctrim.toml density --corner typical`) gave DENSITIES. It took SECONDS s per clock period on one
core per run, with four runs in parallel.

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
ratios that the circuit uses to `loop/ratios.toml`. The design is k1 = 0.404 at code 7, k2 = 0.172,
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
0.1 s record. The search still lands within two codes of the exhaustive optimum in the behavioural model,
with 71.5 to 72.3 dB at -6 dBFS. The attempts are recorded in `loop/attempts.md`.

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
