# sadrctrim

sadrctrim is the acquisition channel of an industrial vibration and acoustic monitoring chip in IHP SG13G2.
It is a hybrid continuous-time/discrete-time, second-order, single-bit, feedforward delta-sigma modulator
clocked at 2.56 MHz (OSR 64 over a 20 kHz band). Its first integrator is active-RC with a 4-bit capacitor
array, and a search at start-up trims the integrator's RC time constant, which spreads by -20 to +23% over
process and temperature. The technique follows A Mixed CT/DT ΣΔ ADC with Capacitor Digital
Self-Calibration for RC Spread Compensation (Acta Electronica Sinica, 2011), section 3.2. The search ends
where the first integrator's swing meets a v1 limit that acts in calibration mode only and whose level is
set by the reference, so the edge tracks the DAC full scale and not the supply.

The IP runs from one 1.2 V supply (1.08 to 1.32 V) from -40 to 105 C. The input is differential, 0.8 V peak
full scale, around a 0.6 V common mode.

```
 inp ─R/2─┬─R/2─┐                                  ┌── b1 ──┐
          ○ cal │  ┌─────────────┐ v1  ┌────────────┐ v2    ▼
 inn ─R/2─┬─R/2─┼──┤ OTA1 + array├──┬─►│ SC integr. ├──┴─ b2 ─►(passive sum)─► StrongARM ─► SR latch ─► bit
          ○ cal │  │ (active RC) │  │  │ OTA2       │                                           │
                │  └──▲───▲──────┘  │  └─────┬──────┘                                           │
                │     │   │◄── Rg ──┼── 1/20 ┘ (resonator)                                      │
                │     │   └── v1 limit (calibration mode only, level from the reference) ◄──┤   │
                └─────┴──────────── 1-bit current-steering DAC, Idac/32 calibration cell ◄──────┘
 clk ─► clock generator: phi1, early phi1e, phi2, comparator clock
 bias: beta multiplier with start-up ─► every block;  reference: bandgap core, Idac = Vref/Rdac
 bit ─► sinc3 ÷16 ─► FIR ÷4 ─► variance ─► search ─► code[3:0] ─► array, cal, cal_done
```

## Results

The tables below are the `spec/table.md` that `signoff run` wrote for each configuration in the CI run of
commit 703f1f3 (`bash .ci/run` in a clean clone with an empty HOME, 35 minutes on 8 cores). Later commits
changed only documents and the pending list. "Where" names the corner (and code or mismatch sample) of the
worst figure. The first integrator is drawn, and its own configuration (`signoff/integrator1.toml`, kind
analog) judges its phase margin on Magic's extracted netlist with DRC and LVS. It ended SIGNOFF PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted first integrator: differential loop phase margin, both end codes | at least 55 | 56.826 | deg | fast_hot code=15 | 56.826 | 76.831 | met |

In the models configuration (`signoff/sadrctrim.toml`) every bench that places the first integrator
simulates its reduced extraction (`layout/reduce.py`), and the other blocks are simulated from their
schematics. signoff labels a row "on the schematic" when any block of its bench is a schematic, so the
modulator, PSRR and offset rows read "on the schematic" although their first integrator is extracted. The
integrator and array rows read the extraction alone. With the rows below that are missed on the pending
list (`signoff/pending`, with their reasons), the configuration ends SIGNOFF OPEN. The model's SNDR is an
estimate, because its circuit noise comes from `.noise` and the DAC-noise deck.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors: zero-input density before any trim, sinc2-weighted over 128 bits after settling | at least -0.01, at most 0.01 | 0.000488 | FS | slow_cold | 0 | 0.000488 | met on the schematic |
| Transistors: sum of the +0.5 FS and -0.5 FS densities | at least -0.01, at most 0.01 | 0.002441 | FS | fast_hot | 0 | 0.002441 | met on the schematic |
| Transistors: gain error from the +0.5 FS and -0.5 FS densities (reported) | no limit | -1.3672 | % | typical | -1.5625 | -0.8301 | measured on the schematic (stretch) |
| Transistors: power from the supply | at most 0.5 | 0.34736 | mW | typical | 0.34736 | 0.34736 | met on the schematic |
| Transistors: zero-input density after a 1.25 FS overload of 64 clock periods | at least -0.01, at most 0.01 | -0.000488 | FS | typical | -0.000488 | -0.000488 | met on the schematic |
| First integrator: OTA DC gain in its loop, both end codes | at least 60 | 71.011 | dB | fast_hot code=0 | 71.011 | 83.712 | met |
| First integrator: differential loop phase margin, both end codes | at least 55 | 56.52 | deg | fast_hot code=15 | 56.52 | 76.341 | met |
| First integrator: common-mode feedback loop phase margin, both end codes | at least 45 | 53.069 | deg | fast_hot code=15 | 53.069 | 55.85 | met |
| First integrator with DAC: least differential PSRR from 10 Hz to 20 kHz | at least 50 | 53.829 | dB | fast_hot sample 9 | 53.829 | 58.906 | met on the schematic |
| First integrator with DAC: least differential PSRR from 10 Hz to 20 kHz (stretch) | at least 60 | 53.829 | dB | fast_hot sample 9 | 53.829 | 58.906 | missed on the schematic (stretch) |
| Array: time constant rises with every code step (1 when true) | at least 1 | 1 |  | typical | 1 | 1 | met |
| Array: least time-constant step | at least 2 | 2.4827 | % | typical | 2.4827 | 2.4827 | met |
| Array: largest time-constant step | at most 5 | 4.71 | % | typical | 4.71 | 4.71 | met |
| Array: time constant at code 0 below that at code 8 | at least 22 | 25.721 | % | typical | 25.721 | 25.721 | met |
| Array: time constant at code 15 above that at code 8 | at least 22 | 22.165 | % | typical | 22.165 | 22.165 | met |
| Second integrator: differential loop phase margin in the integrating phase | at least 55 | 76.367 | deg | slow_cold | 76.367 | 109.16 | met on the schematic |
| Second integrator: common-mode feedback loop phase margin | at least 45 | 75.454 | deg | typical | 75.454 | 110.78 | met on the schematic |
| Bias: time from the supply reaching 90% to every bias current within 5% of its final value | at most 20 | 4.2692 | us | slow_cold | 3.6154 | 4.2692 | met on the schematic |
| Model after calibration: SNDR for a -6 dBFS 1 kHz tone, thermal noise from .noise (an estimate) | at least 70 | 71.391 | dB | fast_hot | 71.391 | 71.537 | met on the schematic |
| Model after calibration: peak SNDR (stretch) | at least 76 | 71.749 | dB | fast_hot | 71.749 | 73.313 | missed on the schematic (stretch) |
| Calibration logic on the model: chosen code against the exhaustive optimum | at most 1 | 10 | codes | slow_cold | 0 | 10 | missed on the schematic |
| Model against transistors: largest difference of the three densities | at most 0.01 | 0.001953 | FS | typical | 0.001953 | 0.001953 | met on the schematic |
| Logic: failed checks of the self-checking bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Logic: outputs that are unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| Logic: worst setup slack at the slow and fast corners | at least 0 | 231.25 | ns | typical | 231.25 | 231.25 | met |
| Logic: worst hold slack at the slow and fast corners | at least 0 | 0.0604 | ns | typical | 0.0604 | 0.0604 | met |
| Logic: routing and design-rule violations after the flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Transistors: density in calibration mode under a full-scale DC input, 1/32 FS within 1% FS | at least 0.02125, at most 0.04125 | 0.019531 | FS | fast_hot | 0.019531 | 0.032715 | missed on the schematic |
| First integrator: input-to-output gain in normal operation over that in calibration mode, least from 10 Hz to 20 kHz | at least 90 | 99.358 | dB | fast_hot | 99.358 | 109.33 | met on the schematic |
| Transistors: bit edges outside the 30 ns decision window in the four density runs | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Transistors: bit edges outside the 30 ns decision window in the overload run | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Transistors: density change between the windows that start 0 and 16 periods after start-up, worst input | at most 0.002 | 0.005371 | FS | slow_cold | 0.000977 | 0.005371 | missed on the schematic |
| Clock generator: comparator clock falls before the early phase 1 rises | at least 3 | 6.504 | ns | fast_hot | 6.504 | 7.667 | met on the schematic |
| Comparator with summer: wrong decisions over 64 periods of +-1 mV at v1, held and alternating | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Comparator with summer: bit edges outside the 30 ns decision window over 64 periods | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Comparator with summer: comparator clock rise to the latched bit edge, worst period | at most 10 | 3.0193 | ns | slow_cold | 0.5784 | 3.0193 | met on the schematic |
| DAC: Idac times the input resistance, 0.4 V within 3% | at least 0.388, at most 0.412 | 0.39494 | V | fast_hot | 0.39494 | 0.39985 | met on the schematic |
| DAC: supply sensitivity of the DAC current up to 20 kHz, worse bit state | at most 0.3 | 0.24229 | %/V | slow_cold | 0.17497 | 0.24229 | met on the schematic (stretch) |
| Sampling instant to DAC switching through the summer, comparator and latch | at most 30 | 13.194 | ns | slow_cold | 9.695 | 13.194 | met on the schematic (stretch) |
| Resonator zero frequency times the square root of the input RC product | at least 11, at most 11.8 | 11.367 | Hz s^0.5 | typical | 11.367 | 11.372 | met (stretch) |
| Clock generator: phase 1 falls after the early bottom-plate phase (positive when in order) | at least 0 | 0.722 | ns | fast_hot | 0.722 | 1.0998 | met on the schematic (stretch) |
| Clock generator: least non-overlap gap between the phases | at least 3 | 6.1977 | ns | fast_hot | 6.1977 | 6.9946 | met on the schematic (stretch) |
| Calibration switches (midpoint and calibration resistor): on-resistance at 0.6 V | at most 1100 | 857.75 | Ohm | slow_cold | 219.21 | 857.75 | met on the schematic (stretch) |
| Calibration switches (midpoint and calibration resistor): largest on-resistance from 0 to vdd | at most 2000 | 929.3 | Ohm | slow_cold | 300.52 | 929.3 | met on the schematic (stretch) |
| Calibration switches (midpoint and calibration resistor): off leakage at 0.6 V with 0.4 V across it | at most 5 | 2.1113 | nA | fast_hot | 0.0022873 | 2.1113 | met on the schematic (stretch) |
| Bias: phase margin of the diode and beta-multiplier loops | at least 45 | 103.16 | deg | fast_hot | 103.16 | 104.14 | met on the schematic |
| Reference: phase margin of the error amplifier loop | at least 45 | 52.391 | deg | slow_cold | 52.391 | 57.806 | met on the schematic |
| Reference: phase margin of the output mirror's diode and regulated cascode loops | at least 45 | 72.397 | deg | fast_hot | 72.397 | 77.297 | met on the schematic |
| DAC: phase margin of the diode and regulated cascode loops, both bit states and the calibration cell on | at least 45 | 50.912 | deg | fast_hot | 50.912 | 66.332 | met on the schematic |
| Search-edge limit, off: change of the first integrator's input transfer at 10 Hz | at least -0.01, at most 0.01 | -0.00011468 | dB | fast_hot | -0.00011468 | 2.9639e-07 | met on the schematic (stretch) |
| Search-edge limit, off: most it takes from a 50 dB PSRR through its supply current | at most 0.1 | 0.098394 | dB | slow_cold | 0.057609 | 0.098394 | met on the schematic (stretch) |
| Search-edge limit, off: leakage into each virtual ground | at most 20 | 10.463 | nA | fast_hot | 0.00027 | 10.463 | met on the schematic (stretch) |
| First integrator with DAC: input-referred offset with the bit balanced, mismatch on | at least -0.005, at most 0.005 | -0.0021532 | FS | fast_hot sample 6 | -0.0021532 | 0.0016157 | met on the schematic |
| Search-edge limit: level over Idac times R, within 3% of its typical 1.2380 (the limits are 0.97 and 1.03 times that figure) | at least 1.2009, at most 1.2751 | 1.2318 |  | fast_hot | 1.2318 | 1.2397 | met on the schematic |
| DAC current noise at the input in operation, 0.35 of the static in-band figure and the white density from 200 kHz to 1.28 MHz over the band, added in power | at most 40 | 37.891 | uV | fast_hot | 32.291 | 37.891 | met on the schematic |

The whole modulator runs on transistors with the code forced to 7, 16 start-up periods, 16 settling
periods and 128 measured ones. The density bench of the same CI run gave these sinc2 densities:

| input | typical | slow_cold | fast_hot |
|---|---|---|---|
| zero | 0.0000 | +0.0005 | +0.0005 |
| +0.5 FS | +0.4932 | +0.4922 | +0.4971 |
| -0.5 FS | -0.4932 | -0.4922 | -0.4946 |
| calibration mode, +1 FS at the input (1/32 = 0.0313 expected) | +0.0327 | +0.0298 | +0.0195 |
| power (mW) | 0.347 | 0.233 | 0.534 |
| CPU seconds per clock period | 3.8 | 7.5 | 3.9 |

No bit edge fell outside the 30 ns decision window after a sampling instant in any of these runs. At
slow_cold the zero-input run stopped on a collapsed time step at 57.24 us and was repeated at half TMAX,
which the bench does once for any run that stops that way, so that corner's CPU per period counts both.
The transient options (Gear, reltol 3e-4, TMAX 4 ns) and the settling come from the accuracy study in the
design notes, which compares option sets with a reltol 1e-5 reference on the schematic netlists.

The CI run took 35 minutes on 8 cores and 14,780 CPU seconds (4.1 CPU-hours) in its bench processes,
against 85 minutes and 10.1 CPU-hours in the previous landing's run, inside the 60 minutes and close to
the 4 CPU-hours that it aims at. The whole-modulator transients take most of it (density 8,233 s,
overload 979 s), at about 4 CPU seconds a period against 10 before, a change that came with the DAC's
filtered gates and has not been profiled. The next largest are the model (1,276 s), PSRR (1,154 s), the
OpenROAD flow (745 s) and the delay bench (706 s). `.ci/run` prints the CPU of every bench and their sum
after every run.

## Set-up and use

The project needs the machine's IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, KLayout with
its Python module (`$PYTHON_EXE`), Python 3 with NumPy, and `signoff`, the sign-off command installed on the
machine (read `signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.
`SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which says why.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make run` | installs the test tools, builds the netlists from the schematics and runs the modulator on transistors at typical, printing its three densities |
| `make test` | installs the test tools, runs the unit tests and then `signoff run` whole on every configuration in `signoff/` |

These targets run outside CI:

| command | what it does |
|---|---|
| `make layout` | draws the first integrator with Magic (`layout/integrator1.tcl`) into `build/layout/` |
| `make flow` | runs the calibration logic through the kit's OpenROAD flow into `build/flow/` and prints its slack and violations |
| `make plots MODEL_RUNS="..."` | draws the datasheet's model plots from the model bench's run folders |
| `make loop` | reruns the loop design script (about 30 minutes on two cores), which rewrites `loop/tables.md` and `loop/ratios.toml` |
| `make accuracy` | reruns the accuracy study of the transient options at the three corners |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (record in `doc/crossings.rst`) |

CI runs `.ci/run`, which builds everything from source, runs `make test` while it records the CPU time of
every ngspice run, prints the wall and CPU time of each bench with their sum, and prints `signoff/pending`.

## Loop design and search edge

`loop/loop.py` designs the loop with a behavioural model and writes its tables to `loop/tables.md` and the
ratios that the circuit uses to `loop/ratios.toml`. The figures in this section come from its last run
(`make loop`, behavioural model, no corner). The design is k1 = 0.404 at code 7, k2 = 0.172,
b2/b1 = 2.33 and resonator zeros at 11.5 kHz (a 1/20 rppd divider at v2 and Rg = 418 kOhm, 8.7 MOhm in all).
The -6 dBFS tone reaches about 73 dB of SQNR, with 8% of T allowed for excess loop delay.

A single-bit loop sees its RC product only through the resonator zeros, which move the in-band noise by
less than the scatter of a record, so no flat noise measure has a resolvable minimum. The search therefore
runs the plain feedforward loop (there is no c2) and ends where v1 meets a limit. The limit cell copies the
DAC's current sources and pushes Idac through rppd drawn like the input resistors, so its level is
1.238 Idac R (0.495 V at typical) and follows the reference. It acts in calibration mode only. In the CI run the
limit bench gives 1.2318 to 1.2397 over the three corners, inside ±3% of the typical figure.

The calibration measure is a sinc3 decimator by 16 followed by a 32-tap FIR by 4, flat within 0.01 dB to
15 kHz and -0.36 dB at 20 kHz. The search starts at code 15, records 65,536 periods per code, discards 13
decimated samples after every code change, and takes a rise of 15% over the mean of the two codes above,
confirmed on a second record. It returns the code two above the rise. A dither of 95 uV rms in the band is
added during the search to break up the idle patterns of the small DC input, and no circuit provides it
yet. Over RC 0.80 to 1.23 with eight seeds, the search stays within one code of the exhaustive optimum at
43 of 44 RC values in the nominal case and in five of eight other cases (loop delay 2.4% and 10% of T,
±0.5% FS of calibration DC, 1.32 V, no edge asymmetry). The worst cases miss by up to 12 codes, where a
single seed stops on a confirmed rise near code 15. The calibration row therefore stays on the pending list,
and the attempts are recorded in `loop/attempts.md`.

## Calibration logic

`rtl/sadrctrim_cal.sv` and its blocks hold the calibration logic: a sinc3 decimator by 16, the 32-tap FIR
by 4 of the loop script (taps generated by `rtl/fir_taps.py`), the variance of each record after its
13-sample discard, and the search with the code register, `code_force`, `code_set`, `cal` and `cal_done`.
One shared shift-add multiplier serves the FIR, the variance and the rise test, so the logic synthesises to
3,308 cells (Yosys `synth -flatten` and `abc` on the kit's typical library, run while designing), against
the 1,500 of the plan. The flow's own synthesis reports 5,010 cells. `benches/logic.sh`
is the `logic` bench. In Icarus it runs a self-checking testbench around the model (`cal_tb.sv`), which
checks every cost against a bit-exact reference, the search's steps, the discard after each code change,
`code_force` and a reset in the middle of a search, and a reset test (`reset_tb.sv`) that counts unknown
outputs. The testbench gives the model the loop script's search dither of 95 uV rms, which no circuit
provides yet, so it tests the logic and not the trim. `flow/run.py` is the `flow` bench: the kit's stock
OpenROAD flow, routed, with the slack of the routed design read by OpenSTA at the slow and fast libraries
with a 5% derate (`flow/README.md`).

![Calibration logic layout](doc/calibration_logic_layout.png)

## Real-number model

`model/sadrctrim_model.sv` is a real-number SystemVerilog model of the analog modulator, one clock period
per rising edge. It compiles in Verilator 5.046 (`--binary -O3`) and in Icarus 13 (`-g2012`), so the
calibration logic's Icarus testbench can place it. Its ports are `clk`, `cal`, `code[3:0]` and `bit_out`.
Run-time settings are plusargs read at time 0: `+params=FILE`, `+dc=FS`, `+amplitude=FS`, `+tone_hz=HZ` and
`+seed=N`. The model keeps its own seeded generator.

Each period the model decides on b1 v1 + b2 v2 plus the comparator's offset and noise, updates the
switched-capacitor second integrator with OTA2's finite gain, and integrates the input, the NRZ DAC and the
resonator path into v1 with alpha = T/tau(code). OTA1's finite gain makes the first integrator leak, its gain
falls with the swing (curvature from its output transfer) and v1 stops at its output range. The DAC keeps
the previous bit for the sampling-to-DAC delay plus OTA1's settling time (1/(2 pi GBW)), and its rising edge
carries the measured edge asymmetry. The DAC current's noise moves Idac R, so the bit multiplies it: a white
part, drawn afresh each period with the variance `dac_white`² / 2T, and a flicker part, the sum of first-order
sections (`flicker_hz_N`, `flicker_rms_N`, at most eight) that start in their steady state. In calibration mode the input is switched off (90 dB of isolation,
the limit of the `calibration_isolation` row), the calibration cell adds its measured fraction of Idac,
and v1 is held at the limit's level.

`benches/model.py` is the `model` bench. At the corner that signoff sets it runs eight short block decks
(at most four ngspice runs at once, one thread each, fewer when `JOBS` is set) and writes the parameter file.
The first integrator's decks hold the DAC in one state, balance its current with a full-scale input around
vcm and set v1 to zero with a DC servo behind a 1 F filter. Newton fails when that servo acts from the start
(at slow_cold), so the servo deck sweeps the servo's strength from 0 to 1 and its last point is the nodeset of
the integrator and tau decks. Those decks fail if an operating point comes from the transient fallback. The
bench prints the servo deck's state: v1 and its common mode against vcm, the three bias currents and Idac.

| parameter | from |
|---|---|
| `tau_0` to `tau_15` | first integrator with DAC, reference and bias: input transfer at 10 kHz at each code |
| `ota1_gain`, `ota1_gbw` | the same deck: OTA1's own transfer in the AC sweep (10 Hz, and 1 MHz times the gain there) |
| `ota1_compression`, `ota1_range` | the same deck: a servo sweeps v1 through the DC path, and OTA1's input is read at each swing |
| `input_noise` | the same deck: `.noise` from 20 Hz to 20 kHz (sparse solver, as KLU breaks `.noise`) without the reference, DAC and bias devices, an estimate |
| `dac_white`, `flicker_hz_N`, `flicker_rms_N` | the `dacnoise` bench's own deck: the spectrum at bit=1 from 10 Hz to 10 MHz, fitted up to fs/2 |
| `idac_r`, `cal_ratio`, `limit_level` | DAC and limit deck: Idac times an input leg, the calibration cell, and v1 at half the limit's current |
| `loop_delay`, `asymmetry`, `offset` | summer, comparator, latch and DAC with v1 toggling by 2 mV, then a staircase of 0.2 mV steps |
| `ota2_gain` | second integrator in its integrating phase, as in the `integrator2` bench |
| `k2`, `b2`, `comparator_noise` | capacitor sizes in the netlist; the comparator noise is kT/C of the summing capacitors, an estimate |

The DAC-noise fit takes one flicker section a decade from 1 Hz to 1 MHz and the white power together, none
negative, with each point weighted by its own power. A sum of one section a decade follows 1/f within about
6%. The bench prints the fit against the simulated spectrum at 100 Hz, 1 kHz, 10 kHz, 100 kHz and 1 MHz.

The bench then builds the model once in Verilator, with the calibration logic when `rtl/sadrctrim_cal.sv`
is present. Without it the search is `loop.search` in Python on the P values of the model's records, and the
bench says so. It prints `sndr_db` (a -6 dBFS 1 kHz tone at the code that the search chose, FFT SNDR over
20 kHz), `peak_sndr_db` (the best of an amplitude sweep) and `code_error`. The exhaustive optimum runs every
code and eight seeds on records four times as long, keeps the codes at which the limit never acts, and
takes the least mean P, with ties within a standard error going to the lowest code. `code_error` is the
worst seed's distance from it. Each code and seed is its own single-thread Verilator run. The bench also
prints, for information, the searches with a -60 dBFS tone at the input, with the input open and with a
reset in the middle of the search. The density bench calls `agreement()` of the same file at typical and
prints `agreement_fs`, the largest difference between the model's and the transistors' densities.

## Noise of the DAC current

The bit multiplies every noise of the DAC current. The part whose correlation time is long against the
period modulates the signal, about 0.35 of its static in-band figure at -6 dBFS, and the white part that
reaches past fs/2 is folded into the band by the bit's quantization noise. `benches/dacnoise.sp` is the
`dacnoise` bench. It runs `.noise` of the DAC's differential output current into virtual grounds held at
vcm, with the reference and bias, referred to the input through 100 kOhm, in both bit states. It prints the
static figure from 20 Hz to 20 kHz, the white density from 200 kHz to 1.28 MHz, and the effective figure,
0.35 of the first and the second over the band added in power, which the `dac_noise` row holds to 40 uV.
Its post script prints the root-sum-square of the per-term parts of ngspice's listing next to the total, and
the largest devices.

The reference takes its flicker cut from area: its core and output mirrors are 512 um2 each and its error
amplifier's input pair 576 um2. The DAC's two output gates are driven through RC filters with corners near
0.8 kHz (the PMOS line, 100 pF to vdd) and 0.7 kHz (the NMOS line, 60 pF to vss), which remove the
reference's white floor and its flicker above the corners. Each filtered line is driven by a diode at eight
times Idac, so the filter capacitors charge within the start-up, and a timer shorts the filter resistors
for the first 18 to 25 us after power-up. The bias, reference and DAC draw 114 uA at typical, against
49 uA before. The design notes give the noise budget as built and the headroom of each branch at 1.08 V
and -40 C, and `study/dac_startup.toml` runs the DAC current's start-up after a 1 us supply ramp
(`signoff sim study/dac_startup.toml dacstart --corner slow_cold`).

The model takes the DAC current's noise from the same deck at its corner, so its SNDR follows the circuit.
The bench also prints, for information, the tone with the whole static in-band figure added at the input
instead. Without any circuit noise the model gives 73.0 dB.

## Layout

![First integrator layout](doc/integrator1_layout.png)

`layout/integrator1.tcl` draws the first integrator with the kit's device generators in Magic: OTA1 with its
input pair cross-coupled (ABBA) between dummies, the split input resistors and the resonator network
interleaved between the two legs with dummies at the row ends, and the two arrays as one common-centroid
8 by 10 matrix inside a ring of dummy units. It is 317 by 903 um. `signoff run signoff/integrator1.toml`
checks DRC, LVS and the phase margin on the extracted netlist, and a planted fault (two array units wired
to the wrong bit) must be caught by LVS. `layout/reduce.py` then writes the reduced extraction that the
models configuration simulates (resistor sections of about 400 um, floating nets eliminated by the
star-mesh transform, which is exact for them, dummies on vss dropped, parallel fingers merged into one
instance of multiplicity m with their mean junctions).

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics, one block each |
| `spice/` | hand-written levels above: the first integrator and the modulator |
| `layout/` | the first integrator's Magic script, its GDS, reduction and picture steps |
| `benches/` | ngspice benches, the modulator's transient bench, the model bench and the logic bench |
| `python/sadrctrim/` | measurements: bit density, decision-window edges, FFT SNDR, the calibration measure, noise parts |
| `rtl/` | calibration logic in SystemVerilog: sinc3 and FIR decimator, variance, search and code register |
| `model/` | real-number SystemVerilog model of the modulator and its plots |
| `flow/` | the OpenROAD flow script of the calibration logic, its settings and timing session |
| `loop/` | loop design script, its tables, ratios and attempts |
| `study/`, `crossings/` | the accuracy study, the DAC start-up study and the crossing runs, outside CI |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `scripts/` | CPU record and bench times for CI |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes, crossing record, attempts at open rows and the pictures |
