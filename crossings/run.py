#!/usr/bin/env python3
# Each block's shortest bench at the crossings of the specification's ranges

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["fast_hot_low", "slow_passives_fast", "fast_passives_slow"]
BENCHES = {
    "startup": "bias and reference",
    "dac": "DAC",
    "integrator1": "OTA1, arrays and first integrator",
    "integrator2": "OTA2 and second integrator",
    "clock": "clock generator",
    "comparator": "summer, comparator and latch",
    "delay": "sampling-to-DAC path",
    "resonator": "resonator network",
    "calsw": "calibration switches",
    "loopgain": "reference, DAC and bias loops",
    "offset": "first integrator offset",
    "limit": "v1 limit",
    "dacnoise": "noise of the DAC current",
    "psrr": "supply rejection of the first integrator with its DAC",
}

# Mismatch samples cost about 30 s each, so the crossings run four of the sixteen.
OPTIONS = {"offset": ["--samples", "4"], "psrr": ["--samples", "4"]}

# Start the longest benches first so that they do not finish last
FIRST = ["comparator", "offset", "psrr"]


def run(job):
    """One bench at one crossing corner; return its row and figure lines."""
    bench, corner = job
    out = ROOT / "build" / "crossings" / f"{bench}-{corner}"
    log = out.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
                              + OPTIONS.get(bench, []),
                              cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    figures = [line for line in lines if line.startswith(f"{bench} {corner}") and ": " in line]

    # A missed row also ends signoff sim with exit 1, so only an unexplained exit counts as a failed run
    broken = any("failed" in line for line in figures)
    unexplained = done.returncode != 0 and not any("missed" in line for line in rows)
    if not figures or broken or unexplained:
        rows.append(f"bench failed (exit {done.returncode}), see {log.relative_to(ROOT)}")
    print(f"{bench} at {corner}: {len(rows)} rows", flush=True)
    return bench, corner, rows, figures


def main():
    (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)
    # names on the command line run those benches alone
    chosen = sys.argv[1:] or list(BENCHES)
    unknown = [bench for bench in chosen if bench not in BENCHES]
    if unknown:
        sys.exit(f"crossings: no bench {', '.join(unknown)}")
    order = [bench for bench in FIRST if bench in chosen] + [bench for bench in chosen if bench not in FIRST]
    jobs = [(bench, corner) for bench in order for corner in CORNERS]
    workers = int(os.environ.get("JOBS", os.cpu_count()))
    print(f"running {len(jobs)} bench runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run, jobs))

    # summary, failures included
    summary = ROOT / "build" / "crossings" / "summary.md"
    failed = 0
    with open(summary, "w") as handle:
        for bench, corner, rows, figures in results:
            handle.write(f"## {bench} ({BENCHES[bench]}) at {corner}\n\n")
            for line in figures + rows:
                handle.write(f"- {line}\n")
            failed += any("missed" in line or "failed" in line for line in figures + rows)
            handle.write("\n")
    print(f"summary in {summary.relative_to(ROOT)}: {failed} runs with missed rows or failures")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
