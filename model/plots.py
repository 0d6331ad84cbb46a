#!/usr/bin/env python3
# Model plots

import argparse
import importlib.util
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
measure = bench.measure

CORNERS = ("typical", "slow_cold", "fast_hot")
SPECTRUM_CORNER = "typical"
AMPLITUDES_DBFS = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
SEEDS = tuple(range(bench.SEEDS))
TONE_SEED = 0
WORKERS = 4
DOC = ROOT / "doc"
NOISE_NOTE = "Circuit noise in the model is an estimate from .noise."


def say(text):
    print(text, flush=True)


def run_folder(path):
    """The corner of a model-bench run folder and its model.params; a missing folder or file fails."""
    folder = Path(path)
    if not folder.is_dir():
        raise RuntimeError(f"{folder}: no such run folder")
    params = folder / "model.params"
    if not params.is_file():
        raise RuntimeError(f"{folder}: no model.params, so the model bench did not reach its block figures there")
    if folder.name not in CORNERS:
        raise RuntimeError(f"{folder}: the folder name is no corner ({', '.join(CORNERS)})")
    return folder.name, params.resolve()


def logged_codes(text):
    """Codes that the bench's search chose per seed, from its log; None while the log has no search line."""
    lines = [line for line in text.splitlines() if line.startswith("search: codes")]
    if not lines:
        return None
    match = re.fullmatch(r"search: codes \[([0-9, ]+)\] over seeds \[[0-9, ]+\]", lines[-1].strip())
    if not match:
        raise RuntimeError(f"unreadable search line: {lines[-1].strip()!r}")
    codes = [int(field) for field in match.group(1).split(",")]
    if any(code < 0 or code >= bench.CODE_COUNT for code in codes):
        raise RuntimeError(f"search line holds a code outside 0 to {bench.CODE_COUNT - 1}: {codes}")
    return codes


def tone_code(codes):
    """The code that the bench's tone and amplitude sweep use: the lowest that any seed chose."""
    if not codes:
        raise RuntimeError("no chosen code")
    return min(codes)


def costs_by_code(costs):
    """P of the search schedule's records as an array of [code][record], the schedule running from code 15 down."""
    costs = np.asarray(costs, dtype=float)
    if costs.shape != (2 * bench.CODE_COUNT,):
        raise RuntimeError(f"{costs.size} records, expected two for each of {bench.CODE_COUNT} codes")
    return costs.reshape(bench.CODE_COUNT, 2)[::-1]


def spectrum_dbfs(bits, fs, low_bin=1):
    """One-sided Blackman-Harris spectrum in dBFS, so that a full-scale sine on a bin reads 0 dBFS."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 1024:
        raise ValueError(f"record of {bits.size} samples is too short, need 1024")
    if np.isnan(bits).any():
        raise ValueError("NaN in record")
    window = measure.blackman_harris(bits.size)
    magnitude = np.abs(np.fft.rfft((bits - bits.mean()) * window)) * 2 / window.sum()
    frequency = np.arange(magnitude.size) * fs / bits.size
    return frequency[low_bin:], 20 * np.log10(np.maximum(magnitude[low_bin:], 1e-12))


# model runs

def tone_hz():
    return round(1e3 * bench.TONE_PERIODS / bench.FS_HZ) * bench.FS_HZ / bench.TONE_PERIODS


def tone_run(executable, work, params, code, dbfs, name):
    """The bench's tone: settling periods, then the record in normal operation at code, seed 0."""
    records, counts, _ = bench.run_model(executable, work, name, [(code, 0, bench.TONE_SETTLE), (code, 0, bench.TONE_PERIODS)],
                                         TONE_SEED, params, amplitude=10 ** (dbfs / 20), tone_hz=tone_hz())
    (work / f"{name}.bits").unlink()
    sndr = measure.sndr_db(records[1], bench.FS_HZ, bench.BAND_HZ, tone_hz(), count=bench.TONE_PERIODS)
    return sndr, records[1], counts["cpu_s"]


def search_run(executable, work, params, seed, name):
    """P of every record of the bench's search schedule at one seed, and the Python search's code on them."""
    records, counts, _ = bench.run_model(executable, work, name, bench.search_schedule(), seed, params)
    (work / f"{name}.bits").unlink()
    costs = [bench.cost(bits) for bits in records]
    code, _ = bench.python_search(records)
    return costs_by_code(costs), int(code), counts["cpu_s"]


def run_all(jobs):
    """Every job in a pool of at most WORKERS single-thread model processes."""
    with ThreadPoolExecutor(min(WORKERS, bench.cores())) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


# plots

def footer(figure, command):
    text = f"Made by: {command}\n{NOISE_NOTE}"
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 110, replace_whitespace=False)), fontsize=6, va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100)
    size = path.stat().st_size
    say(f"plots: wrote {path} ({size / 1e3:.0f} kB)")
    if size > 120e3:
        raise RuntimeError(f"{path}: {size / 1e3:.0f} kB, more than 120 kB")


def draw(results, command, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # spectrum at typical
    typical = results[SPECTRUM_CORNER]
    frequency, level = spectrum_dbfs(typical["record"], bench.FS_HZ)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.semilogx(frequency, level, linewidth=0.4, color="tab:blue",
                  label=f"SNDR {typical['sndr']:.1f} dB to {bench.BAND_HZ / 1e3:.0f} kHz")
    axes.axvline(bench.BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[0], bench.FS_HZ / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Model, -6 dBFS {tone_hz():.0f} Hz tone, {SPECTRUM_CORNER}, code {typical['code']}", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.subplots_adjust(bottom=0.2)
    footer(figure, command)
    save(figure, out / "model_spectrum.png")
    pyplot.close(figure)

    # SNDR against amplitude
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner, result in results.items():
        axes.plot(AMPLITUDES_DBFS, result["sweep"], marker="o", markersize=3, label=f"{corner}, code {result['code']}")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel(f"SNDR to {bench.BAND_HZ / 1e3:.0f} kHz (dB)")
    axes.set_title(f"Model, SNDR of a {tone_hz():.0f} Hz tone after calibration", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.subplots_adjust(bottom=0.2)
    footer(figure, command)
    save(figure, out / "model_sndr_amplitude.png")
    pyplot.close(figure)

    # cost against code
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    codes = np.arange(bench.CODE_COUNT)
    for corner, result in results.items():
        mean = result["costs"].mean(axis=(0, 2))
        low = result["costs"].min(axis=(0, 2))
        high = result["costs"].max(axis=(0, 2))
        line, = axes.semilogy(codes, mean, marker="o", markersize=3, label=corner)
        axes.fill_between(codes, low, high, color=line.get_color(), alpha=0.2, linewidth=0)
        axes.plot(result["code"], mean[result["code"]], marker="*", markersize=12, color=line.get_color(),
                  markeredgecolor="black", linestyle="none")
    axes.plot([], [], marker="*", markersize=10, color="white", markeredgecolor="black", linestyle="none", label="chosen code")
    axes.set_xticks(codes)
    axes.set_xlabel("Code")
    axes.set_ylabel("P (V$^2$)")
    axes.set_title(f"Model, calibration cost over {len(SEEDS)} seeds (band: least to largest record)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.subplots_adjust(bottom=0.2)
    footer(figure, command)
    save(figure, out / "model_cost_code.png")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plots of the model from model-bench run folders")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the model bench, each named after its corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "plots", help="folder for the build and the model runs")
    parser.add_argument("--out", type=Path, default=DOC, help="folder of the PNG files")
    arguments = parser.parse_args()
    command = " ".join(["model/plots.py"] + sys.argv[1:])

    # check the run folders
    runs = {}
    for path in arguments.runs:
        corner, params = run_folder(path)
        if corner in runs:
            raise RuntimeError(f"two run folders at {corner}")
        log = path / "command.log"
        codes = logged_codes(log.read_text(errors="replace")) if log.is_file() else None
        runs[corner] = {"folder": path, "params": params, "logged": codes}
        say(f"plots: {corner} from {path}, search codes in its log {codes if codes else 'none'}")
    if SPECTRUM_CORNER not in runs:
        raise RuntimeError(f"no run folder at {SPECTRUM_CORNER}, which the spectrum needs")

    # build once
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    executable = bench.build_model(work, [])
    say(f"plots: built {executable}")

    # search schedule per seed
    jobs = [(search_run, executable, work, run["params"], seed, f"search_{corner}_{seed}")
            for corner, run in runs.items() for seed in SEEDS]
    outcomes = iter(run_all(jobs))
    cpu = 0.0
    for corner, run in runs.items():
        found = [next(outcomes) for _ in SEEDS]
        run["costs"] = np.array([costs for costs, _, _ in found])
        run["python"] = [code for _, code, _ in found]
        cpu += sum(spent for _, _, spent in found)

    # search again where the log has no codes, in the RTL when the bench would use it
    missing = [corner for corner, run in runs.items() if not run["logged"]]
    logic = bench.logic_sources(bench.LOGIC_DIR)
    if missing and logic:
        search_executable = bench.build_model(work, logic)
        jobs = [(bench.logic_search, search_executable, work, f"logic_{corner}_{seed}", seed, runs[corner]["params"], 0.0, 0.0, None)
                for corner in missing for seed in SEEDS]
        outcomes = iter(run_all(jobs))
        for corner in missing:
            found = [next(outcomes) for _ in SEEDS]
            runs[corner]["logic"] = [code for code, _ in found]
            cpu += sum(spent for _, spent in found)
    for corner, run in runs.items():
        if run["logged"]:
            codes, source = run["logged"], "the bench's log"
        elif logic:
            codes, source = run["logic"], "the RTL search on the model"
        else:
            codes, source = run["python"], "loop.search on the records below"
        run["code"] = tone_code(codes)
        say(f"plots: {corner} code {run['code']} from {source} {codes}; loop.search on the records gives {run['python']}")

    # tones at the chosen code
    jobs = [(tone_run, executable, work, run["params"], run["code"], level, f"tone_{corner}_{-level}")
            for corner, run in runs.items() for level in AMPLITUDES_DBFS]
    outcomes = iter(run_all(jobs))
    for corner, run in runs.items():
        found = [next(outcomes) for _ in AMPLITUDES_DBFS]
        run["sweep"] = [sndr for sndr, _, _ in found]
        cpu += sum(spent for _, _, spent in found)
        middle = AMPLITUDES_DBFS.index(bench.TONE_DBFS)
        run["sndr"] = run["sweep"][middle]
        run["record"] = found[middle][1]
        say(f"plots: {corner} at code {run['code']}: " + ", ".join(f"{level} dBFS {value:.1f} dB"
                                                                for level, value in zip(AMPLITUDES_DBFS, run["sweep"])))
    say(f"plots: {cpu:.1f} CPU s in the model")

    # plots in corner order
    arguments.out.mkdir(parents=True, exist_ok=True)
    draw({corner: runs[corner] for corner in CORNERS if corner in runs}, command, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        say(f"plots: failed: {error}")
        sys.exit(1)
