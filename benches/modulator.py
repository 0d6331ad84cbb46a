#!/usr/bin/env python3
# Modulator transient benches

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sadrctrim import measure  # noqa: E402

PERIOD = 390.625e-9
FULL_SCALE = 0.8
STARTUP = 16
SETTLE = 64
TAPS = 128
BIT_DELAY = 150e-9
SAMPLING_INSTANT = 196e-9
CODE = 7

DECK = """* modulator at {label}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/integrator1.spice"
.include "{root}/spice/modulator.spice"

* supply ramp from zero: the operating point of the whole loop is not unique
vsup vdd 0 pwl(0 0 1u {{vdd}})

* clock through an inverter pair with real edges
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n {high} {period})
xclk1 clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk2 clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclk3 clk clk_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk4 clk clk_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* input through 1 kOhm per leg
vinp srcp 0 {inp}
vinn srcn 0 {inn}
rsp srcp inp 1k
rsn srcn inn 1k

* code and mode
vd0 d0 0 {d0}
vd1 d1 0 {d1}
vd2 d2 0 {d2}
vd3 d3 0 {d3}
vcal cal 0 {cal}

xdut inp inn clk d0 d1 d2 d3 cal bit vdd 0 modulator
cbit bit 0 20f

* 1 fF at every node, the least wire load of any net, keeps Newton from stalling at the clock edges.
.option method=gear reltol=1e-3 cshunt=1e-15
.save v(bit) i(vsup)
.control
tran 1n {stop} 0 {tmax} uic
meas tran supply_a avg i(vsup) from={measure_from} to={stop}
let power_mw = -supply_a*{vdd}*1e3
print power_mw
wrdata bits.txt v(bit)
.endc
.end
"""


def level(volts):
    """A DC level, or a PWL list of (time, volts) pairs."""
    if isinstance(volts, (int, float)):
        return f"dc {volts:.6f}"
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in volts) + ")"


def deck(label, folder, drive, periods, cal=0, code=CODE, tmax=4e-9):
    """Write one modulator deck of STARTUP + periods; drive is the input in FS, a number or (time, FS) pairs."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    if isinstance(drive, (int, float)):
        inp, inn = 0.6 + drive * FULL_SCALE / 2, 0.6 - drive * FULL_SCALE / 2
    else:
        inp = [(t, 0.6 + x * FULL_SCALE / 2) for t, x in drive]
        inn = [(t, 0.6 - x * FULL_SCALE / 2) for t, x in drive]
    bits = [(code >> index) & 1 for index in range(4)]
    stop = (STARTUP + periods) * PERIOD
    text = DECK.format(
        vdd=vdd, label=label, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        high=f"{PERIOD / 2 - 1e-9:.6e}", period=f"{PERIOD:.6e}", inp=level(inp), inn=level(inn),
        d0=bits[0] * vdd, d1=bits[1] * vdd, d2=bits[2] * vdd, d3=bits[3] * vdd, cal=cal * vdd,
        stop=f"{stop:.6e}", tmax=f"{tmax:.3e}", measure_from=f"{stop - TAPS * PERIOD:.6e}")
    path = folder / f"{label}.sp"
    path.write_text(text)
    return path


def simulate(path):
    """Run one single-thread ngspice deck in its own folder; return its bits and power."""
    folder = path.parent / path.stem
    folder.mkdir(exist_ok=True)
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text or "power_mw" not in text:
        raise RuntimeError(f"{path.name}: ngspice failed; see {folder / 'ngspice.log'}")
    power = float(text.split("power_mw =")[1].split()[0])
    return folder / "bits.txt", power, seconds


def bits_of(record, periods):
    """The bits after the start-up periods."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, values = measure.read_wrdata(record)
    first = SAMPLING_INSTANT + BIT_DELAY + STARTUP * PERIOD
    return measure.bits_at(times, values, first, PERIOD, periods, vdd)


def run_density(folder):
    """Zero and +-0.5 FS DC inputs, and calibration mode under a full-scale input, one ngspice run each, in parallel."""
    periods = SETTLE + TAPS
    inputs = {"zero": (0.0, 0), "plus": (0.5, 0), "minus": (-0.5, 0), "calibration": (1.0, 1)}
    paths = {name: deck(name, folder, drive, periods, cal=cal) for name, (drive, cal) in inputs.items()}
    print(f"running {len(paths)} modulator decks of {periods} periods in parallel", flush=True)
    with ThreadPoolExecutor(len(paths)) as pool:
        results = dict(zip(paths, pool.map(simulate, paths.values())))

    densities = {}
    for name, (record, power, seconds) in results.items():
        densities[name] = measure.density(bits_of(record, periods), SETTLE, TAPS)
        print(f"{name}: density {densities[name]:+.5f} FS, power {power:.4f} mW, {seconds:.0f} s", flush=True)

    zero_fs = densities["zero"]
    symmetry_fs = densities["plus"] + densities["minus"]
    gain_error_pct = ((densities["plus"] - densities["minus"]) / 1.0 - 1) * 100
    seconds_per_period = max(seconds for _, _, seconds in results.values()) / periods
    print(f"zero_fs = {zero_fs:.6f}")
    print(f"plus_fs = {densities['plus']:.6f}")
    print(f"minus_fs = {densities['minus']:.6f}")
    print(f"symmetry_fs = {symmetry_fs:.6f}")
    print(f"gain_error_pct = {gain_error_pct:.4f}")
    print(f"cal_fs = {densities['calibration']:.6f}")
    print(f"power_mw = {results['zero'][1]:.5f}")
    print(f"seconds_per_period = {seconds_per_period:.3f}")


def run_overload(folder):
    """1.25 FS through the start-up and 64 more periods, then zero input; density after settling."""
    overload = 64
    periods = overload + SETTLE + TAPS
    edge = (STARTUP + overload) * PERIOD
    drive = [(0, 1.25), (edge, 1.25), (edge + 1e-9, 0.0)]
    path = deck("overload", folder, drive, periods)
    print(f"running the overload deck of {periods} periods", flush=True)
    record, power, seconds = simulate(path)
    bits = bits_of(record, periods)[overload:]
    recovered_fs = measure.density(bits, SETTLE, TAPS)
    print(f"recovered_fs = {recovered_fs:.6f}")
    print(f"seconds_per_period = {seconds / periods:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["density", "overload"])
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"density": run_density, "overload": run_overload}[args.bench](folder)


if __name__ == "__main__":
    main()
