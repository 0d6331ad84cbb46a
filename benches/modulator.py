#!/usr/bin/env python3
# Modulator transient benches

import argparse
import importlib.util
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sadrctrim import measure  # noqa: E402

PERIOD = 390.625e-9
FULL_SCALE = 0.8
STARTUP = 16
SETTLE = 16
OVERLOAD_SETTLE = 64
TAPS = 128
BIT_DELAY = 150e-9
SAMPLING_INSTANT = 196e-9
DECISION_WINDOW = 30e-9
CODE = 7

# Transient options chosen by the accuracy study (design notes): the cheapest set whose densities agree
# with the reltol 1e-5 reference within 0.002 FS and that finishes at every corner.
OPTIONS = "method=gear reltol=3e-4"
TMAX = 4e-9

DECK = """* modulator at {label}
.include "{header}"
.include "{netlist}"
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

.option {options}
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


def deck(label, folder, drive, periods, cal=0, code=CODE, options=OPTIONS, tmax=TMAX):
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
        stop=f"{stop:.6e}", tmax=f"{tmax:.3e}", options=options, measure_from=f"{stop - TAPS * PERIOD:.6e}")
    path = folder / f"{label}.sp"
    path.write_text(text)
    return path


def simulate(path):
    """Run one single-thread ngspice deck in its own folder; return its bit record, power and CPU seconds."""
    folder = path.parent / path.stem
    folder.mkdir(exist_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(path.resolve())], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    if "Timestep too small" in text:
        when = text.split("time =")[1].split(",")[0].strip() if "time =" in text else "an unknown time"
        error = RuntimeError(f"{path.name}: the time step collapsed at {when} s ({folder / 'ngspice.log'})")
        error.cpu_seconds = cpu_seconds
        raise error
    if os.waitstatus_to_exitcode(status) != 0 or "power_mw" not in text:
        raise RuntimeError(f"{path.name}: ngspice failed; see {folder / 'ngspice.log'}")
    power = float(text.split("power_mw =")[1].split()[0])
    return folder / "bits.txt", power, cpu_seconds


def bits_of(record, periods):
    """The bits after the start-up periods, and the count of bit edges outside the decision window."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, values = measure.read_wrdata(record)
    first = SAMPLING_INSTANT + STARTUP * PERIOD
    bits = measure.bits_at(times, values, first + BIT_DELAY, PERIOD, periods, vdd)
    return bits, measure.edges_outside(times, values, first, PERIOD, DECISION_WINDOW, vdd)


def run_inputs(folder, inputs, periods, options=OPTIONS, tmax=TMAX):
    """One ngspice run per named (drive, cal) input, all in parallel; return bits, edges, power and CPU seconds."""
    paths = {name: deck(name, folder, drive, periods, cal=cal, options=options, tmax=tmax)
             for name, (drive, cal) in inputs.items()}
    print(f"running {len(paths)} modulator decks of {STARTUP} + {periods} periods in parallel ({options}, "
          f"TMAX {tmax * 1e9:g} ns)", flush=True)

    # A run whose step collapses at a comparator edge is run once more at half TMAX, the accuracy study's
    # cross-check, whose densities agree with the full step's.
    def run_one(name):
        try:
            return simulate(paths[name])
        except RuntimeError as error:
            if not hasattr(error, "cpu_seconds"):
                raise
            drive, cal = inputs[name]
            print(f"{name}: {error}; that record is not used, and the run is repeated at TMAX {tmax * 0.5e9:g} ns",
                  flush=True)
            record, power, cpu_seconds = simulate(
                deck(f"{name}_half", folder, drive, periods, cal=cal, options=options, tmax=tmax / 2))
            return record, power, cpu_seconds + error.cpu_seconds

    with ThreadPoolExecutor(len(paths)) as pool:
        outcomes = dict(zip(paths, pool.map(run_one, paths)))

    results = {}
    for name, (record, power, cpu_seconds) in outcomes.items():
        bits, edges = bits_of(record, periods)
        results[name] = {"bits": bits, "edges": edges, "power_mw": power, "cpu_s": cpu_seconds}
        print(f"{name}: {edges} bit edges outside the decision window, power {power:.4f} mW, "
              f"{cpu_seconds:.0f} CPU s ({cpu_seconds / (STARTUP + periods):.2f} s per period)", flush=True)
    return results


def print_cost(results, periods):
    """Print the CPU seconds of the runs and the worst seconds per period."""
    cpu = [result["cpu_s"] for result in results.values()]
    print(f"cpu_seconds = {sum(cpu):.1f}")
    print(f"seconds_per_period = {max(cpu) / (STARTUP + periods):.3f}")


def run_density(folder):
    """Zero and +-0.5 FS DC inputs, and calibration mode under a full-scale input."""
    periods = SETTLE + TAPS
    inputs = {"zero": (0.0, 0), "plus": (0.5, 0), "minus": (-0.5, 0), "calibration": (1.0, 1)}
    results = run_inputs(folder, inputs, periods)

    # densities of the four runs
    densities = {name: measure.density(result["bits"], SETTLE, TAPS) for name, result in results.items()}

    # The settling was cut to SETTLE periods where the study showed the loop settled; the window that
    # starts right after start-up must still agree with the measured one.
    settle_change = max(abs(measure.density(result["bits"], 0, TAPS) - densities[name])
                        for name, result in results.items())
    for name, value in densities.items():
        print(f"{name}: density {value:+.5f} FS")
    print(f"zero_fs = {densities['zero']:.6f}")
    print(f"plus_fs = {densities['plus']:.6f}")
    print(f"minus_fs = {densities['minus']:.6f}")
    print(f"symmetry_fs = {densities['plus'] + densities['minus']:.6f}")
    print(f"gain_error_pct = {(densities['plus'] - densities['minus'] - 1) * 100:.4f}")
    print(f"cal_fs = {densities['calibration']:.6f}")
    print(f"power_mw = {results['zero']['power_mw']:.5f}")
    print(f"edges_outside = {sum(result['edges'] for result in results.values())}")
    print(f"settle_change_fs = {settle_change:.6f}")
    print_cost(results, periods)

    # model against transistors at typical, for the agreement row (benches/model.py)
    if os.environ["SIGNOFF_CORNER"] == "typical":
        spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
        model_bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(model_bench)
        transistor = {0.0: densities["zero"], 0.5: densities["plus"], -0.5: densities["minus"]}
        # A failed model run leaves the agreement row without its figure, and the transistor rows keep theirs.
        try:
            print(f"agreement_fs = {model_bench.agreement(folder / 'model', transistor):.6f}")
        except RuntimeError as error:
            print(f"density: the model's agreement run failed: {error}", flush=True)


def run_overload(folder):
    """Zero input through the start-up, 1.25 FS for 64 periods, then zero input; density after settling."""
    overload = 64
    periods = overload + OVERLOAD_SETTLE + TAPS
    begin = STARTUP * PERIOD
    end = (STARTUP + overload) * PERIOD
    drive = [(0, 0.0), (begin, 0.0), (begin + 1e-9, 1.25), (end, 1.25), (end + 1e-9, 0.0)]
    results = run_inputs(folder, {"overload": (drive, 0)}, periods)
    recovered_fs = measure.density(results["overload"]["bits"][overload:], OVERLOAD_SETTLE, TAPS)
    print(f"recovered_fs = {recovered_fs:.6f}")
    print(f"edges_outside = {results['overload']['edges']}")
    print_cost(results, periods)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["density", "overload"])
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"density": run_density, "overload": run_overload}[args.bench](folder)


if __name__ == "__main__":
    main()
