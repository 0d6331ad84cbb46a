#!/usr/bin/env python3
# Model bench

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import loop  # noqa: E402
from decks import CODES, INTEGRATOR, LIMIT, LOOP, OTA2, SERVO  # noqa: E402
from sadrctrim import measure  # noqa: E402

PERIOD = loop.PERIOD
FS_HZ = loop.FS_HZ
BAND_HZ = loop.BAND_HZ
FULL_SCALE = loop.FULL_SCALE
CODE_COUNT = loop.CODES
RECORD = loop.SEARCH_COUNT
DISCARD = 13
LONG_FACTOR = 4
SEEDS = 8
LONG_SEED_OFFSET = 1000
TONE_DBFS = -6.0
TONE_PERIODS = 2**17
TONE_SETTLE = 4096
SWEEP_DBFS = (-20, -12, -9, -6, -4, -3, -2, -1)
SPICE_WORKERS = 4
MODEL = ROOT / "model" / "sadrctrim_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
LOGIC_DIR = ROOT / "rtl"

# circuit names and sizes read from the netlist
SAMPLING_SIDE = "integrator2"
SUMMER = "summer"

# the static DAC state of the first integrator's decks and its balancing input, full scale
DAC_BIT = 1
BALANCE = 0.8

# v1 levels of the loop deck
# v1 toggles through the start-up and is read once the DAC's filter drivers have settled
TOGGLES = 30
SETTLED = 24
RAMP = 6
RAMP_SPAN = 0.5e-3

# the delay bench's largest step; 250 ps stopped at a comparator decision ("timestep too small")
LOOP_TMAX = "100p"
STEP_AT = 100e-9
BIT_DELAY = 150e-9

# devices whose noise reaches the input through the DAC current, so the bit multiplies it
DAC_NOISE = re.compile(r"\.x(ref|dac|bias)\.")

# the DAC-noise bench's deck and the spectrum of its bit=1 state
DAC_NOISE_DECK = ROOT / "benches" / "dacnoise.sp"
DAC_SPECTRUM = "dacnoise_spectrum_1"

# flicker sections of the DAC noise, one corner per decade, and the model's own limit on their count
FLICKER_CORNERS = tuple(10.0**exponent for exponent in range(7))
FLICKER_SECTIONS = 8
FIT_PROBES = (100.0, 1e3, 10e3, 100e3, 1e6)


def say(text):
    print(text, flush=True)


def cores():
    """Cores this bench may fill, at most JOBS when set."""
    count = min(len(os.sched_getaffinity(0)), os.cpu_count() or 1)
    if os.environ.get("JOBS"):
        count = min(count, int(os.environ["JOBS"]))
    return max(1, count)


# ngspice runs

def run_spice(path, newton=False):
    """Run one single-thread ngspice deck in its own folder; return its log text and CPU seconds.

    With newton, an operating point that only the transient fallback found fails the run.
    """
    folder = path.parent
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"{path}: ngspice exited with {os.waitstatus_to_exitcode(status)} after {cpu:.1f} CPU s")
    for fault in ("timestep too small", "simulation(s) aborted", "no such vector", "failed!", "operating point failed",
                  "could not be simulated", "transient op failed"):
        if fault in text.lower():
            raise RuntimeError(f"{path}: ngspice reports '{fault}' after {cpu:.1f} CPU s; see {folder / 'ngspice.log'}")
    if newton and "transient op started" in text.lower():
        raise RuntimeError(f"{path}: an operating point came from the transient fallback; see {folder / 'ngspice.log'}")
    return text, cpu


def figures(text):
    """The "name = number" lines of a log."""
    found = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+|-?nan)\s*$", text, flags=re.MULTILINE):
        number = float(value)
        if math.isnan(number):
            raise RuntimeError(f"{name} is not a number")
        found[name] = number
    return found


def need(found, name, deck):
    if name not in found:
        raise RuntimeError(f"{deck}: no figure {name}")
    return found[name]


def v1_wave(toggles, ramp):
    """PWL of a loop deck's v1: toggles of +-2 mV, then a staircase ramp, one level per period."""
    points = [(0.0, -2e-3)]
    levels = [2e-3 * (1 if k % 2 == 0 else -1) for k in range(toggles)]
    levels += list(np.linspace(-RAMP_SPAN, RAMP_SPAN, ramp))
    previous = -2e-3
    for k, value in enumerate(levels):
        edge = STEP_AT + k * PERIOD
        points += [(edge, previous), (edge + 1e-9, value)]
        previous = value
    stop = STEP_AT + len(levels) * PERIOD + 250e-9
    points.append((stop, previous))
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points), stop, levels


def write_decks(folder):
    """One folder per block deck; returns their paths."""
    vdd = os.environ["SIGNOFF_VDD"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    nodeset = folder / "servo" / "nodeset.spice"
    common = {"header": header, "netlist": netlist, "balance": BALANCE, "bit": DAC_BIT, "nodeset": nodeset}
    wave, stop, _ = v1_wave(TOGGLES, RAMP)
    even = " ".join(str(code) for code in range(0, CODE_COUNT, 2))
    odd = " ".join(str(code) for code in range(1, CODE_COUNT, 2))

    # the DAC-noise bench's own deck, with the corner's models and cells after its title line
    title, _, body = DAC_NOISE_DECK.read_text().partition("\n")
    dacnoise = f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'

    texts = {
        "servo": SERVO.format(**common),
        "integrator": INTEGRATOR.format(**common),
        "codes_low": CODES.format(codes=even, **common),
        "codes_high": CODES.format(codes=odd, **common),
        "loop": LOOP.format(v1_wave=wave, stop=f"{stop:.6e}", tmax=LOOP_TMAX, **common),
        "ota2": OTA2.format(**common),
        "limit": LIMIT.format(**common),
        "dacnoise": dacnoise,
    }
    paths = {}
    for name, text in texts.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        for stale in ("taus.txt", "servo.raw", "nodeset.spice", DAC_SPECTRUM):
            (folder / name / stale).unlink(missing_ok=True)
        path = folder / name / f"{name}.sp"
        path.write_text(text)
        paths[name] = path
    say(f"model: {len(paths)} block decks at {os.environ['SIGNOFF_CORNER']}, {vdd} V, {os.environ['SIGNOFF_TEMP']} C")
    return paths


def run_decks(paths):
    """Run the servo deck, then the decks that start from its state, beside the others; returns outcomes by name."""
    workers = max(1, min(SPICE_WORKERS, cores(), len(paths)))
    say(f"model: running {len(paths)} ngspice decks, {workers} at a time")
    after_servo = ("integrator", "codes_low", "codes_high")
    with ThreadPoolExecutor(workers) as pool:
        # servo first, and the independent decks behind it
        pending = {"servo": pool.submit(run_spice, paths["servo"], True)}
        for name in ("loop", "limit", "dacnoise", "ota2"):
            pending[name] = pool.submit(run_spice, paths[name])

        # nodeset from the servo's last point, then the decks that include it
        try:
            pending["servo"].result()
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
        state = servo_state(paths["servo"].parent / "servo.raw", paths["servo"].parent / "nodeset.spice")
        for name in after_servo:
            pending[name] = pool.submit(run_spice, paths[name], True)
        outcomes = {name: future.result() for name, future in pending.items()}
    return outcomes, state


def read_raw(path):
    """Names and values of an ASCII rawfile, one row per point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuntimeError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = lines.index("Values:") + 1
        numbers = " ".join(lines[values:]).split()
        table = np.array([float(word) for word in numbers]).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise RuntimeError(f"{path}: not an ASCII rawfile ({error})") from None
    if np.isnan(table).any():
        raise RuntimeError(f"{path}: NaN in the rawfile")
    return names, table


def servo_state(raw_path, nodeset_path):
    """Check the servo sweep's last point, write its node voltages as a nodeset and return its figures."""
    names, table = read_raw(raw_path)
    last = dict(zip(names, table[-1]))
    strength = last.get("v(v-sweep)", last.get("v(strength)"))
    if strength is None or abs(strength - 1.0) > 1e-6:
        raise RuntimeError(f"{raw_path}: the servo sweep did not reach full strength")

    # circuit nodes only, since the devices' own internal nodes take no nodeset
    lines = [f".nodeset v({name[2:-1]})={value:.9e}\n" for name, value in last.items()
             if name.startswith("v(") and "#" not in name and not name.startswith("v(n.") and name != "v(v-sweep)"]
    nodeset_path.write_text("* first integrator's state at full servo strength\n" + "".join(lines))

    state = {
        "v1": last["v(v1p)"] - last["v(v1n)"],
        "v1cm": (last["v(v1p)"] + last["v(v1n)"]) / 2 - last["v(vcm)"],
        "vcm": last["v(vcm)"],
        "ib_ota1": last["i(vsense_ota1)"],
        "ib_ota2": last["i(vsense_ota2)"],
        "ib_ref": last["i(vsense_ref)"],
        "idac": abs(last["i(vsense_dacn)"] - last["i(vsense_dacp)"]) / 2,
        "nodes": len(lines),
    }
    say(f"model: servo state, {len(lines)} nodes: v1 {state['v1'] * 1e3:+.3f} mV, common mode {state['v1cm'] * 1e3:+.2f} mV "
        f"from vcm {state['vcm']:.4f} V; bias {state['ib_ota1'] * 1e6:.3f}, {state['ib_ota2'] * 1e6:.3f} and "
        f"{state['ib_ref'] * 1e6:.3f} uA (OTA1, OTA2, reference); Idac {state['idac'] * 1e6:.4f} uA")
    if abs(state["v1"]) > 0.05 or abs(state["v1cm"]) > 0.05:
        raise RuntimeError(f"{raw_path}: v1 is not within 50 mV of vcm at full servo strength")
    return state


# block figures

def netlist_caps(netlist, cell):
    """Area of each cap_cmim instance of a subcircuit, by instance name."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise RuntimeError(f"{netlist}: no subcircuit {cell}")
    caps = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[3] == "cap_cmim":
            size = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            width = float(size["w"].rstrip("u"))
            length = float(size["l"].rstrip("u"))
            caps[fields[0].upper()] = width * length * float(size.get("m", "1")) * 1e-12
    return caps


def sweep_table(path):
    """Sweep variable and vectors of a wrdata file of a DC sweep, which may run downwards."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] % 2 or np.isnan(table).any():
        raise RuntimeError(f"{path}: not a table of sweep and value pairs")
    return table[:, 0], table[:, 1::2]


def ota1_transfer(up_path, down_path):
    """Gain at zero swing, gain compression and output range from the servo's sweeps of v1."""
    up_target, up_values = sweep_table(up_path)
    down_target, down_values = sweep_table(down_path)
    target = np.concatenate([down_target[::-1], up_target[1:]])
    values = np.concatenate([down_values[::-1], up_values[1:]])
    path = up_path.parent
    v1, vg = values[:, 0], values[:, 1]
    error = v1 - target
    followed = np.abs(error - error[np.argmin(np.abs(target))]) < 0.01
    if followed.sum() < 20 or abs(error[np.argmin(np.abs(target))]) > 0.05:
        raise RuntimeError(f"{path}: v1 does not follow the servo's target around zero")

    # output range: the widest span around zero where v1 still follows the target
    centre = int(np.argmin(np.abs(target)))
    high = centre
    while high + 1 < target.size and followed[high + 1]:
        high += 1
    low = centre
    while low > 0 and followed[low - 1]:
        low -= 1
    swing = min(v1[high], -v1[low])

    # fit vg = v1 (1 + c v1^2) / A within +-0.5 V
    inside = np.arange(low, high + 1)
    inside = inside[np.abs(v1[inside]) <= min(0.5, 0.9 * swing)]
    x = v1[inside]
    y = vg[inside] - np.interp(0.0, v1[low:high + 1], vg[low:high + 1])
    basis = np.stack([x, x**3], axis=1)
    (inverse, cubic), *_ = np.linalg.lstsq(basis, y, rcond=None)
    if inverse <= 0:
        raise RuntimeError(f"{path}: OTA1's input does not follow its output")
    return 1 / inverse, max(cubic / inverse, 0.0), swing


def limit_level(path):
    """v1 at half the limit's full current on slow ramps of both signs, mean of the two."""
    times, values = measure.read_wrdata(path)
    vdiff, ilim = values[:, 0], values[:, 1]
    full_pos = np.interp(280e-6, times, ilim)
    full_neg = np.interp(580e-6, times, ilim)
    if full_pos < 4.5e-6 or full_neg > -4.5e-6:
        raise RuntimeError(f"{path}: limit current below 4.5 uA ({full_pos:.3g}, {full_neg:.3g} A)")
    rising = (times > 20e-6) & (times < 280e-6)
    falling = (times > 320e-6) & (times < 580e-6)
    t_pos = measure.crossings(times[rising], ilim[rising], full_pos / 2, rising=True)
    t_neg = measure.crossings(times[falling], ilim[falling], full_neg / 2, rising=False)
    if t_pos.size == 0 or t_neg.size == 0:
        raise RuntimeError(f"{path}: limit current never reaches half its full value")
    return (np.interp(t_pos[0], times, vdiff) - np.interp(t_neg[0], times, vdiff)) / 2


def sampled_record(path, vdd, toggles, ramp):
    """Times, DAC current, and v1 and the decided bit at each sampling instant of a loop deck."""
    times, values = measure.read_wrdata(path)
    bit, phi, v1, idac = values.T
    _, _, levels = v1_wave(toggles, ramp)
    instants = measure.crossings(times, phi, vdd / 2, rising=False)
    instants = instants[instants > STEP_AT + 1e-9][: len(levels)]
    if instants.size < len(levels):
        raise RuntimeError(f"{path}: {instants.size} sampling instants, need {len(levels)}")
    sampled = np.interp(instants, times, v1)
    decided = np.interp(instants + BIT_DELAY, times, bit) > vdd / 2
    return times, idac, instants, sampled, decided


def loop_timing(path, vdd, toggles=TOGGLES, ramp=RAMP):
    """Loop delay, DAC edge asymmetry and the DAC current from a deck whose v1 toggles after start-up."""
    times, idac, instants, _, decided = sampled_record(path, vdd, toggles, ramp)

    # delay from each sampling instant to the DAC current's mid crossing, toggling periods after start-up
    state = np.interp(instants + BIT_DELAY, times, idac)
    delays = []
    for k in range(SETTLED, toggles):
        middle = (state[k - 1] + state[k]) / 2
        window = (times > instants[k]) & (times < instants[k] + PERIOD / 2)
        cross = measure.crossings(times[window], idac[window], middle)
        if cross.size == 0:
            raise RuntimeError(f"{path}: DAC did not switch after sampling instant {k}")
        delays.append(cross[0] - instants[k])
    delay = max(delays)

    # charge over two toggling periods against one period of full current: zero for equal edges
    toggling = decided[SETTLED:toggles]
    if toggling.all() or not toggling.any():
        raise RuntimeError(f"{path}: the bit did not follow the toggling v1")
    plus = np.mean([state[k] for k in range(SETTLED, toggles) if decided[k]])
    minus = np.mean([state[k] for k in range(SETTLED, toggles) if not decided[k]])
    if np.sign(plus) == np.sign(minus) or abs(plus + minus) > 0.02 * abs(plus - minus):
        raise RuntimeError(f"{path}: the DAC current is not settled and balanced ({plus:.4g} and {minus:.4g} A)")
    window = (times >= instants[SETTLED]) & (times <= instants[SETTLED + 4])
    charge = np.trapezoid(idac[window], times[window])
    full = (plus - minus) / 2
    asymmetry = (charge / (4 * PERIOD)) / full * 2
    return delay, asymmetry, abs(full)


def comparator_offset(path, vdd, toggles=TOGGLES, ramp=RAMP):
    """Offset at the comparator in v1 terms: minus the v1 where the ramp's decisions turn from -1 to +1."""
    _, _, _, sampled, decided = sampled_record(path, vdd, toggles, ramp)
    ramp_v1 = sampled[toggles:]
    ramp_bits = decided[toggles:]
    if ramp_bits[0] or not ramp_bits[-1]:
        raise RuntimeError(f"{path}: the ramp of +-{RAMP_SPAN * 1e3:.1f} mV does not cross the comparator's threshold")
    first = int(np.argmax(ramp_bits))
    threshold = (ramp_v1[first - 1] + ramp_v1[first]) / 2
    wrong = int(np.count_nonzero(~ramp_bits[first:]))
    return -threshold, wrong


def noise_split(text, spectrum_path):
    """In-band input-referred noise from the noise2 totals, by device, with its flicker part.

    Returns the total, a dict of device: (total, flicker) and the white density from 10 to 20 kHz.
    """
    total = need(figures(text), "inoise_total", "integrator")
    entries = {}
    for name, value in re.findall(r"^inoise_total_(.+?) = (\S+)$", text, flags=re.MULTILINE):
        entries.setdefault(name, []).append(float(value))
    names = sorted(entries, key=len)
    devices = {}
    for name in names:
        if any(name.startswith(device + "_") for device in devices):
            continue
        flicker = [value for other, values in entries.items() if other.startswith(name + "_")
                   and re.search(r"flicker|1overf|1/f", other) for value in values]
        devices[name] = (max(entries[name]), math.sqrt(sum(value**2 for value in flicker)))
    if not devices:
        raise RuntimeError("integrator: no noise contributions in the log")
    spectrum_f, spectrum = measure.read_wrdata(spectrum_path)
    white = float(np.median(spectrum[(spectrum_f >= 10e3) & (spectrum_f <= 20e3)]))
    return total, devices, white


def spectrum_fit(path):
    """In-band white and flicker powers (V^2) of the input-referred spectrum, fitted as W + K/f."""
    frequency, density = measure.read_wrdata(path)
    inside = (frequency >= 20) & (frequency <= BAND_HZ)
    basis = np.stack([np.ones(inside.sum()), 1 / frequency[inside]], axis=1)
    (white, knee), *_ = np.linalg.lstsq(basis, density[inside] ** 2, rcond=None)
    white, knee = max(white, 0.0), max(knee, 0.0)
    return white * (BAND_HZ - 20), knee * math.log(BAND_HZ / 20)


def dac_spectrum(path):
    """Frequency and density (V/rtHz) of the DAC-noise spectrum, which must run from 10 Hz to 10 MHz."""
    path = Path(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise RuntimeError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 20:
        raise RuntimeError(f"{path}: not a table of frequency and density")
    frequency, density = table.T
    if not np.isfinite(table).all():
        raise RuntimeError(f"{path}: a density or frequency is not a number")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise RuntimeError(f"{path}: frequencies do not rise or a density is not positive")
    if frequency[0] > 10.5 or frequency[-1] < 9.5e6:
        raise RuntimeError(f"{path}: spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not 10 Hz to 10 MHz")
    return frequency, density


def nonnegative_least_squares(matrix, target):
    """Lawson and Hanson's active-set solution of least |matrix x - target| with every x >= 0."""
    scale = np.linalg.norm(matrix, axis=0)
    matrix = matrix / scale
    count = matrix.shape[1]
    solution = np.zeros(count)
    passive = np.zeros(count, dtype=bool)
    for _ in range(3 * count):
        gradient = matrix.T @ (target - matrix @ solution)
        if passive.all() or gradient[~passive].max() <= 1e-12 * np.abs(gradient).max():
            break
        passive[np.argmax(np.where(passive, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(count)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if (trial[passive] > 0).all():
                solution = trial
                break
            blocked = passive & (trial <= 0)
            step = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + step * (trial - solution)
            passive &= solution > 0
            solution[~passive] = 0.0
    return solution / scale


def section_density(frequency, corner, rms=1.0):
    """One-sided power density of a first-order process updated once a period, rms at its corner."""
    pole = math.exp(-2 * math.pi * corner * PERIOD)
    angle = 2 * math.pi * np.asarray(frequency) * PERIOD
    return rms**2 * 2 * PERIOD * (1 - pole**2) / (1 - 2 * pole * np.cos(angle) + pole**2)


def fit_dac_noise(frequency, density, corners=FLICKER_CORNERS):
    """White density and flicker sections (corner, rms) fitted to a spectrum up to half the clock rate.

    The white power and the sections' powers are fitted together with none negative, each point weighted
    by its own power, so the fit holds its relative error over five decades.
    """
    inside = (frequency >= 10) & (frequency <= FS_HZ / 2)
    power = density[inside] ** 2
    basis = np.column_stack([np.ones(inside.sum())] + [section_density(frequency[inside], corner) for corner in corners])
    weights = nonnegative_least_squares(basis / power[:, None], np.ones(inside.sum()))
    white = math.sqrt(weights[0])
    sections = [(corner, math.sqrt(weight)) for corner, weight in zip(corners, weights[1:])]
    return white, sections


def fitted_density(frequency, white, sections):
    """Density (V/rtHz) of a fitted white part and flicker sections."""
    power = white**2 + sum(section_density(frequency, corner, rms) for corner, rms in sections)
    return np.sqrt(power)


def band_rms(frequency, density, low=20.0, high=BAND_HZ):
    """rms of a density over a band, on the spectrum's own points."""
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def dac_noise_parameters(path):
    """The model's DAC-noise parameters from the DAC-noise deck's spectrum, with the fit printed against it."""
    frequency, density = dac_spectrum(path)
    white, sections = fit_dac_noise(frequency, density)
    floor = float(np.sqrt(np.mean(density[(frequency >= 200e3) & (frequency <= FS_HZ / 2)] ** 2)))
    static = band_rms(frequency, density)
    say(f"  DAC current noise ({path.name}, at the input): {static * 1e6:.1f} uV rms from 20 Hz to 20 kHz, "
        f"floor {floor * 1e9:.0f} nV/rtHz from 200 kHz to {FS_HZ / 2e6:.2f} MHz, fitted white {white * 1e9:.0f} nV/rtHz")
    say("  flicker sections: " + ", ".join(f"{corner:.0f} Hz {rms * 1e6:.2f} uV" for corner, rms in sections))
    say("  fit against the simulated spectrum:")
    say("    frequency     simulated    fitted   ratio")
    for probe in FIT_PROBES:
        simulated = math.exp(np.interp(math.log(probe), np.log(frequency), np.log(density)))
        fitted = float(fitted_density(probe, white, sections))
        say(f"    {probe:9.0f} Hz {simulated * 1e9:8.1f} nV {fitted * 1e9:8.1f} nV  {fitted / simulated:6.3f}")
    return white, sections, static


def block_parameters(folder):
    """Run every block deck at the corner; returns the model's parameters, the CPU seconds and the DAC noise's static in-band rms."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    paths = write_decks(folder)
    outcomes, state = run_decks(paths)
    cpu = sum(spent for _, spent in outcomes.values())
    for name, (_, spent) in outcomes.items():
        say(f"  {name}: {spent:.1f} CPU s")
    found = {name: figures(text) for name, (text, _) in outcomes.items()}

    # first integrator at code 7
    integrator = found["integrator"]
    v1dc = need(integrator, "op_v1", "integrator")
    v1cm = need(integrator, "op_v1cm", "integrator")
    say(f"  operating point: v1 {v1dc * 1e3:+.2f} mV differential, common mode {v1cm * 1e3:+.2f} mV from vcm")
    if abs(v1dc) > 0.05 or abs(v1cm) > 0.05:
        raise RuntimeError("integrator: v1 is not within 50 mV of vcm")
    ota1_gain = 10 ** (need(integrator, "ota1_gain_db", "integrator") / 20)
    ota1_gbw = need(integrator, "ota1_gbw_hz", "integrator")
    large_gain, compression, swing = ota1_transfer(folder / "integrator" / "transfer_up.txt", folder / "integrator" / "transfer_down.txt")
    # read tau from the decks' own files, since ngspice's warnings can split a line of the log
    taus = {}
    for name in ("codes_low", "codes_high"):
        path = folder / name / "taus.txt"
        if not path.exists():
            raise RuntimeError(f"{path}: missing")
        for key, value in figures(path.read_text()).items():
            taus[int(key.split("_")[1])] = value
    if sorted(taus) != list(range(CODE_COUNT)):
        raise RuntimeError(f"codes: tau of codes {sorted(taus)} only")
    if any(taus[code + 1] <= taus[code] for code in range(CODE_COUNT - 1)):
        raise RuntimeError("codes: tau does not rise with every code: " + ", ".join(f"{taus[code]:.4g}" for code in range(CODE_COUNT)))
    tau7 = need(integrator, "tau7_s", "integrator")

    # noise
    text = outcomes["integrator"][0]
    total, devices, white = noise_split(text, folder / "integrator" / "noise_spectrum.txt")
    white_power, flicker_power = spectrum_fit(folder / "integrator" / "noise_spectrum.txt")
    squares = sum(value**2 for value, _ in devices.values())
    dac_share = sum(value**2 for name, (value, _) in devices.items() if DAC_NOISE.search(name)) / squares
    static_dac = math.sqrt(dac_share) * total
    additive = math.sqrt(max(total**2 - static_dac**2, 0.0))
    dac_white, sections, dac_static = dac_noise_parameters(folder / "dacnoise" / DAC_SPECTRUM)

    # DAC, calibration cell and limit
    limits = found["limit"]
    for state in ("10", "11", "00", "01"):
        if need(limits, f"unsettled_{state}", "limit") > 1e-3:
            raise RuntimeError(f"limit: input leg not settled to DC in state {state}")
    idac = (abs(need(limits, "idac_10", "limit")) + abs(need(limits, "idac_00", "limit"))) / 2
    input_r = (need(limits, "rin_10", "limit") + need(limits, "rin_00", "limit")) / 2
    idac_r = idac * input_r
    cal_ratio = (abs(need(limits, "idac_11", "limit") - need(limits, "idac_10", "limit"))
                 + abs(need(limits, "idac_01", "limit") - need(limits, "idac_00", "limit"))) / 2 / idac
    level = limit_level(folder / "limit" / "limit.txt")

    # loop timing and comparator
    delay, asymmetry, idac_loop = loop_timing(folder / "loop" / "loop.txt", vdd)
    offset, wrong = comparator_offset(folder / "loop" / "loop.txt", vdd)
    ota2_gain = 10 ** (need(found["ota2"], "ota2_gain_db", "ota2") / 20)

    # ratios of drawn capacitors
    netlist = os.environ["SIGNOFF_NETLIST"]
    summer = netlist_caps(netlist, SUMMER)
    second = netlist_caps(netlist, SAMPLING_SIDE)
    b2_over_b1 = summer["XC2"] / summer["XC1"]
    k2 = second["XC1"] / second["XC3"]

    # comparator noise: kT/C of both summing capacitors per side, referred to v1 (an estimate)
    boltzmann_t = 1.380649e-23 * (273.15 + float(os.environ["SIGNOFF_TEMP"]))
    cap_per_m2 = 1.5e-3
    summing = (summer["XC1"] + summer["XC2"]) * cap_per_m2
    comparator_noise = math.sqrt(2 * boltzmann_t / summing) * summing / (summer["XC1"] * cap_per_m2)

    params = {
        "period": PERIOD,
        "full_scale": FULL_SCALE,
        "band": BAND_HZ,
        "idac_r": idac_r,
        "input_r": input_r,
        "cal_ratio": cal_ratio,
        "cal_isolation": 10 ** (-90 / 20),
        "loop_delay": delay / PERIOD,
        "asymmetry": asymmetry,
        "ota1_gain": ota1_gain,
        "ota1_gbw": ota1_gbw,
        "ota1_compression": compression,
        "ota1_range": swing,
        "ota2_gain": ota2_gain,
        "k2": k2,
        "b1": 1.0,
        "b2": b2_over_b1,
        "resonator": loop.R_INPUT / (float(loop_ratio("resonator", "rg_equivalent_mohm")) * 1e6),
        "limit_level": level,
        "offset": offset,
        "comparator_noise": comparator_noise,
        "input_noise": additive,
        "dac_white": dac_white,
        "search_dither": 0.0,
    }
    for index, (corner, rms) in enumerate(sections):
        params[f"flicker_hz_{index}"] = corner
        params[f"flicker_rms_{index}"] = rms
    for code in range(CODE_COUNT):
        params[f"tau_{code}"] = taus[code]

    # report
    say(f"  OTA1: {20 * math.log10(ota1_gain):.1f} dB at 10 Hz, {20 * math.log10(large_gain):.1f} dB from the DC sweep, "
        f"GBW {ota1_gbw / 1e6:.1f} MHz, linear to +-{swing:.3f} V, gain compression {compression:.3f} /V^2")
    say(f"  tau: code 7 {taus[7] * 1e6:.4f} us ({tau7 * 1e6:.4f} us in the noise deck), code 0 {taus[0] * 1e6:.4f} us, code 15 {taus[15] * 1e6:.4f} us")
    say(f"  DAC: Idac R {idac_r:.4f} V, calibration cell {cal_ratio:.5f} Idac, loop delay {delay * 1e9:.2f} ns "
        f"({delay / PERIOD:.2%} of T), edge asymmetry {asymmetry:+.2e} of Idac T, {idac_loop * 1e6:.3f} uA in the loop deck")
    say(f"  OTA2 {20 * math.log10(ota2_gain):.1f} dB, k2 {k2:.4f}, b2/b1 {b2_over_b1:.4f}, limit {level:.4f} V ({level / idac_r:.4f} Idac R)")
    step = 2 * RAMP_SPAN / (RAMP - 1)
    say(f"  comparator: offset {offset * 1e6:+.1f} uV at v1 (ramp steps of {step * 1e6:.0f} uV), {wrong} late flips on the ramp, "
        f"noise {comparator_noise * 1e6:.1f} uV rms at v1 (kT/C of the summing capacitors, an estimate)")
    say(f"  noise (.noise, 20 Hz to 20 kHz, static DAC state bit={DAC_BIT}, an estimate): {total * 1e6:.1f} uV rms at the input; "
        f"fit W + K/f: white {math.sqrt(white_power) * 1e6:.1f} uV, flicker {math.sqrt(flicker_power) * 1e6:.1f} uV; "
        f"{white * 1e9:.0f} nV/rtHz median from 10 to 20 kHz; reference, DAC and bias devices {dac_share:.1%} of the power")
    say(f"  model noise: {additive * 1e6:.1f} uV rms added white at the input (resistors and OTA1), and the DAC current's "
        f"spectrum ({dac_static * 1e6:.1f} uV static in band, against {static_dac * 1e6:.1f} uV from this deck's devices) "
        f"on Idac R, multiplied by the bit")
    say("  largest noise contributions, share of the in-band input noise power:")
    for name, (value, flicker) in sorted(devices.items(), key=lambda item: -item[1][0])[:12]:
        say(f"    {name:42s} {value * 1e6:7.1f} uV  {value**2 / squares:6.1%}  flicker {flicker * 1e6:6.1f} uV")
    say(f"noise_uv = {total * 1e6:.2f}")
    say(f"noise_white_uv = {math.sqrt(white_power) * 1e6:.2f}")
    return params, cpu, dac_static


def loop_ratio(section, key):
    text = (ROOT / "loop" / "ratios.toml").read_text()
    block = re.search(rf"^\[{section}\](.*?)(^\[|\Z)", text, flags=re.MULTILINE | re.DOTALL)
    if not block:
        raise RuntimeError(f"loop/ratios.toml: no [{section}]")
    match = re.search(rf"^{key} = (\S+)", block.group(1), flags=re.MULTILINE)
    if not match:
        raise RuntimeError(f"loop/ratios.toml: no {key} in [{section}]")
    return match.group(1)


def write_params(params, path):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))


# model runs

def logic_sources(logic_dir):
    """The calibration logic's sources, or none while rtl/sadrctrim_cal.sv is missing."""
    if not (logic_dir / "sadrctrim_cal.sv").is_file():
        return []
    return sorted(logic_dir.glob("*.sv"))


def build_model(folder, logic):
    """Verilate the model and its bench top once, with the logic's sources if any; returns the executable."""
    with_logic = bool(logic)
    objects = folder / ("obj_logic" if with_logic else "obj_model")
    sources = [str(TESTBENCH), str(MODEL)]
    options = []
    if with_logic:
        sources += [str(path) for path in logic]
        options.append("-DWITH_LOGIC")
    command = ["verilator", "--binary", "-O3", "--top-module", "model_tb", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Mdir", str(objects), *options, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("verilator failed:\n" + result.stderr[-3000:])
    return objects / "Vmodel_tb"


def run_model(executable, folder, name, schedule, seed, params, amplitude=0.0, dc=0.0, tone_hz=1e3, source_ohm=0.0):
    """One single-thread model run over a schedule of (code, cal, periods); returns its bit lines and counts."""
    schedule_path = folder / f"{name}.schedule"
    bits_path = folder / f"{name}.bits"
    schedule_path.write_text("".join(f"{code} {cal} {periods}\n" for code, cal, periods in schedule))
    command = [str(executable), f"+params={params}", f"+schedule={schedule_path}", f"+bits={bits_path}",
               f"+seed={seed}", f"+amplitude={amplitude:.9g}", f"+dc={dc:.9g}", f"+tone_hz={tone_hz:.9g}",
               f"+source_ohm={source_ohm:.9g}"]
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or "periods " not in output:
        raise RuntimeError(f"model run {name} failed:\n{output[-2000:]}")
    counts = {key: float(value) for key, value in re.findall(r"^(periods|limit_count|clip_count|v1_peak|v2_peak) (\S+)$", output, flags=re.MULTILINE)}
    counts["cpu_s"] = usage.ru_utime + usage.ru_stime
    lines = bits_path.read_text().split()
    if len(lines) != len(schedule):
        raise RuntimeError(f"model run {name}: {len(lines)} bit records for {len(schedule)} steps")
    records = [measure.bits_from_text(line, periods) for line, (_, _, periods) in zip(lines, schedule)]
    steps = [int(value) for value in re.findall(r"^step_limit (\d+)$", output, flags=re.MULTILINE)]
    if len(steps) != len(schedule):
        raise RuntimeError(f"model run {name}: {len(steps)} limit counts for {len(schedule)} steps")
    return records, counts, steps


def cost(bits):
    """Calibration measure P (V^2) of one record from a cleared decimator."""
    samples = measure.decimate(bits, TAPS, loop.CIC_RATIO, loop.FIR_RATIO)
    expected = len(bits) // (loop.CIC_RATIO * loop.FIR_RATIO)
    return float(measure.variance(samples, DISCARD, count=expected)) * FULL_SCALE**2


TAPS = loop.design_fir(loop.FIR_TAPS)


def search_schedule(restart_at=None):
    """Two records of every code from 15 down to 0 in calibration mode, each after its discard.

    With restart_at, the sequence is cut after that code's records and starts again at code 15, as a
    reset in the middle of a search does.
    """
    codes = list(range(CODE_COUNT - 1, -1, -1))
    if restart_at is not None:
        codes = list(range(CODE_COUNT - 1, restart_at - 1, -1)) + codes
    return [(code, 1, RECORD) for code in codes for _ in range(2)]


def python_search(records, restart_at=None):
    """loop.search on the model's records: first and second record of each code."""
    costs = [cost(bits) for bits in records]
    if restart_at is not None:
        costs = costs[2 * (CODE_COUNT - restart_at):]
    first = np.zeros(CODE_COUNT)
    second = np.zeros(CODE_COUNT)
    for index, code in enumerate(range(CODE_COUNT - 1, -1, -1)):
        first[code] = costs[2 * index]
        second[code] = costs[2 * index + 1]
    return python_search_costs(first, second)


def python_search_costs(first, second):
    """The search's code from the first and second record's P of every code."""
    return loop.search(first, second, back_off=loop.BACK_OFF), first


def exhaustive(means, errors, acted):
    return loop.exhaustive_optimum(means, errors, acted)


def worst_error(chosen, optimum):
    """Codes between each seed's choice and the optimum, and the worst of them (None without an optimum)."""
    if optimum is None:
        return None, []
    errors = [abs(int(code) - int(optimum)) for code in chosen]
    return max(errors), errors


def tone_sndr(executable, folder, params, code, dbfs, seed, name):
    """SNDR of a tone at dbfs in normal operation at code, after the settling periods."""
    tone_hz = round(1e3 * TONE_PERIODS / FS_HZ) * FS_HZ / TONE_PERIODS
    records, counts, _ = run_model(executable, folder, name, [(code, 0, TONE_SETTLE), (code, 0, TONE_PERIODS)], seed, params,
                                   amplitude=10 ** (dbfs / 20), tone_hz=tone_hz)
    return measure.sndr_db(records[1], FS_HZ, BAND_HZ, tone_hz, count=TONE_PERIODS), counts


def run_parallel(jobs):
    workers = max(1, cores())
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def calibrate(executable, folder, params, seeds, with_logic, dc=0.0, amplitude=0.0, restart_at=None, tag="search"):
    """Chosen code per seed, by the RTL search on the model or by loop.search on the model's records."""
    jobs = []
    for seed in seeds:
        name = f"{tag}_{seed}"
        if with_logic:
            jobs.append((logic_search, executable, folder, name, seed, params, dc, amplitude, restart_at))
        else:
            jobs.append((model_search, executable, folder, name, seed, params, dc, amplitude, restart_at))
    results = run_parallel(jobs)
    return [code for code, _ in results], sum(spent for _, spent in results)


def model_search(executable, folder, name, seed, params, dc, amplitude, restart_at):
    records, counts, _ = run_model(executable, folder, name, search_schedule(restart_at), seed, params, dc=dc,
                                   amplitude=amplitude, tone_hz=1e3)
    code, _ = python_search(records, restart_at)
    (folder / f"{name}.bits").unlink()
    return code, counts["cpu_s"]


def logic_search(executable, folder, name, seed, params, dc, amplitude, restart_at):
    reset_at = -1 if restart_at is None else 2 * RECORD * (CODE_COUNT - restart_at)
    command = [str(executable), f"+params={params}", f"+seed={seed}", f"+dc={dc:.9g}", f"+amplitude={amplitude:.9g}",
               "+tone_hz=1000", f"+reset_at={reset_at}"]
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / f"{name}.log").read_text(errors="replace")
    match = re.search(r"^chosen_code (\d+)$", output, flags=re.MULTILINE)
    if os.waitstatus_to_exitcode(status) != 0 or not match:
        raise RuntimeError(f"search {name} failed:\n{output[-2000:]}")
    return int(match.group(1)), usage.ru_utime + usage.ru_stime


def long_record(executable, folder, params, code, seed):
    """P of one long record at code in calibration mode, and whether the limit acted after the discard."""
    name = f"long_{code}_{seed}"
    settle = DISCARD * loop.CIC_RATIO * loop.FIR_RATIO
    records, counts, steps = run_model(executable, folder, name, [(code, 1, settle), (code, 1, LONG_FACTOR * RECORD - settle)],
                                       seed, params)
    value = cost(np.concatenate(records))
    (folder / f"{name}.bits").unlink()
    return value, steps[1] > 0, counts["cpu_s"]


def main():
    parser = argparse.ArgumentParser(description="model bench at the corner that signoff sets")
    parser.add_argument("--logic", type=Path, default=LOGIC_DIR, help="folder of the calibration logic's sources")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    started = time.time()

    # block simulations and the params file
    params, spice_cpu, dac_static = block_parameters(folder)
    params_path = folder / "model.params"
    write_params(params, params_path)
    say(f"model: wrote {params_path}")

    # build once
    logic = logic_sources(arguments.logic.resolve())
    with_logic = bool(logic)
    executable = build_model(folder, [])
    search_executable = build_model(folder, logic) if with_logic else executable
    if with_logic:
        say(f"model: built with the calibration logic ({len(logic)} files in {arguments.logic}); the search runs in the RTL")
    else:
        say("model: rtl/sadrctrim_cal.sv is missing, so the search is loop.search in Python on P that the model produces")
    model_cpu = 0.0

    # search per seed
    seeds = list(range(SEEDS))
    chosen, spent = calibrate(search_executable, folder, params_path, seeds, with_logic)
    model_cpu += spent
    say(f"search: codes {chosen} over seeds {seeds}")

    # exhaustive optimum on long records, every code and seed
    long_seeds = [LONG_SEED_OFFSET + seed for seed in seeds]
    jobs = [(long_record, executable, folder, params_path, code, seed) for code in range(CODE_COUNT) for seed in long_seeds]
    results = run_parallel(jobs)
    model_cpu += sum(result[2] for result in results)
    values = np.array([result[0] for result in results]).reshape(CODE_COUNT, len(long_seeds))
    acted = np.array([result[1] for result in results]).reshape(CODE_COUNT, len(long_seeds)).any(axis=1)
    means = values.mean(axis=1)
    errors = values.std(axis=1, ddof=1) / math.sqrt(len(long_seeds))
    for code in range(CODE_COUNT):
        say(f"  code {code:2d}: tau {params[f'tau_{code}'] * 1e6:.4f} us, mean P {means[code] * 1e9:8.3f}e-9 V^2 "
            f"+- {errors[code] * 1e9:.3f}, limit {'acts' if acted[code] else 'never acts'}")
    optimum = exhaustive(means, errors, acted)
    code_error, per_seed = worst_error(chosen, optimum)
    say(f"exhaustive optimum: {optimum}; error per seed {per_seed}")

    # tone after calibration at each chosen code
    codes = sorted(set(chosen))
    jobs = [(tone_sndr, executable, folder, params_path, code, TONE_DBFS, 0, f"tone_{code}") for code in codes]
    jobs += [(tone_sndr, executable, folder, params_path, codes[0], level, 0, f"sweep_{-level}") for level in SWEEP_DBFS]
    results = run_parallel(jobs)
    model_cpu += sum(result[1]["cpu_s"] for result in results)
    tones = {code: result for code, result in zip(codes, results[:len(codes)])}
    for code, (sndr, counts) in tones.items():
        say(f"  -6 dBFS at code {code}: SNDR {sndr:.2f} dB, v1 peak {counts['v1_peak']:.3f} V, v2 peak {counts['v2_peak']:.3f} V, "
            f"{int(counts['clip_count'])} periods at OTA1's range")
    sweep = {level: result[0] for level, result in zip(SWEEP_DBFS, results[len(codes):])}
    say("  amplitude sweep at code " + str(codes[0]) + ": " + ", ".join(f"{level} dBFS {value:.1f} dB" for level, value in sweep.items()))

    # the same tone with every .noise contribution added at the input, as the static DAC state reads it
    static = dict(params, input_noise=math.hypot(params["input_noise"], dac_static), dac_white=0.0)
    static.update({name: 0.0 for name in params if name.startswith("flicker_rms_")})
    static_path = folder / "model_static_noise.params"
    write_params(static, static_path)
    static_sndr, counts = tone_sndr(executable, folder, static_path, codes[0], TONE_DBFS, 0, "tone_static")
    model_cpu += counts["cpu_s"]
    say(f"information: -6 dBFS SNDR at code {codes[0]} with all {static['input_noise'] * 1e6:.0f} uV of .noise added at the input: {static_sndr:.2f} dB")

    # calibration under other inputs, for information
    quiet, spent = calibrate(search_executable, folder, params_path, seeds[:4], with_logic, amplitude=10 ** (-60 / 20), tag="tone60")
    model_cpu += spent
    say(f"information: search codes with a -60 dBFS tone at the input {quiet}")
    open_codes, spent = calibrate(search_executable, folder, params_path, seeds[:4], with_logic, tag="open")
    model_cpu += spent
    say(f"information: search codes with the input open {open_codes}")
    restarted, spent = calibrate(search_executable, folder, params_path, seeds[:4], with_logic, restart_at=8, tag="reset")
    model_cpu += spent
    say(f"information: search codes after a reset in the middle of the search (at code 8) {restarted}")

    # figures
    say(f"model_cpu_seconds = {model_cpu:.1f}")
    say(f"spice_cpu_seconds = {spice_cpu:.1f}")
    say(f"cpu_seconds = {model_cpu + spice_cpu:.1f}")
    say(f"wall_seconds = {time.time() - started:.1f}")
    say(f"sndr_db = {min(result[0] for result in tones.values()):.3f}")
    say(f"peak_sndr_db = {max(sweep.values()):.3f}")
    if code_error is None:
        raise RuntimeError("the limit acts at every code, so there is no exhaustive optimum")
    say(f"code_error = {code_error}")
    say(f"model: {corner} done")


# model densities for the agreement row

def model_densities(inputs, folder, params_path=None, startup=16, settle=16, taps=128, code=7, seed=0, source_ohm=1e3):
    """Densities of the model at code 7 for DC inputs in FS, as the density bench measures them.

    The density bench drives each input through 1 kOhm. Without params_path the block decks run first at
    the corner that signoff set.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if params_path is None:
        params, _, _ = block_parameters(folder)
        params_path = folder / "model.params"
        write_params(params, params_path)
    executable = build_model(folder, [])
    densities = []
    for index, value in enumerate(inputs):
        records, _, _ = run_model(executable, folder, f"density_{index}", [(code, 0, startup), (code, 0, settle + taps)], seed,
                                  params_path, dc=value, source_ohm=source_ohm)
        densities.append(measure.density(records[1], settle, taps))
    return densities


def agreement(folder, transistor):
    """Largest difference between the model's densities and the transistors' for the density bench's DC inputs.

    transistor maps each DC input in FS to its transistor density.
    """
    inputs = sorted(transistor)
    densities = model_densities(inputs, folder)
    for value, density in zip(inputs, densities):
        say(f"model density at {value:+.2f} FS: {density:+.5f} (transistors {transistor[value]:+.5f})")
    return max(abs(density - transistor[value]) for value, density in zip(inputs, densities))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        say(f"model: failed: {error}")
        sys.exit(1)
