#!/usr/bin/env python3
# Transient accuracy study of the modulator

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import modulator  # noqa: E402
from sadrctrim import measure  # noqa: E402

REFERENCE = ("method=gear reltol=1e-5", 1e-9)
CANDIDATES = [
    ("method=gear reltol=1e-4", 4e-9),
    ("method=gear reltol=3e-4", 4e-9),
    ("method=gear reltol=3e-4", 2e-9),
]
DC_INPUTS = {"zero": (0.0, 0), "plus": (0.5, 0), "minus": (-0.5, 0)}
SETTLE_CHOICES = [16, 32, 48, 64]
LONG_PERIODS = SETTLE_CHOICES[-1] + modulator.TAPS
SHORT_PERIODS = 48


def label(options, tmax):
    return options.replace("method=", "").replace("reltol=", "r").replace(" ", "_") + f"_t{tmax * 1e9:g}n"


def study_set(folder, options, tmax, inputs, periods):
    """Run one option set on the given inputs; return a table row per input."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = modulator.run_inputs(folder, inputs, periods, options=options, tmax=tmax)
    except RuntimeError as error:
        print(f"{label(options, tmax)}: did not finish: {error}", flush=True)
        return {name: None for name in inputs}
    rows = {}
    for name, result in results.items():
        settles = [s for s in SETTLE_CHOICES if s + modulator.TAPS <= periods]
        densities = {s: measure.density(result["bits"], s, modulator.TAPS) for s in settles}
        rows[name] = {"densities": densities, "edges": result["edges"], "mean": float(result["bits"].mean()),
                      "per_period": result["cpu_s"] / (modulator.STARTUP + periods)}
    return rows


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    top = Path(os.environ.get("SIGNOFF_DIR", "."))
    periods = LONG_PERIODS if corner == "typical" else SHORT_PERIODS

    # every set at once, one single-thread run per input
    sets = [REFERENCE] + CANDIDATES if corner == "typical" else CANDIDATES
    chosen = os.environ.get("STUDY_SETS")
    if chosen:
        sets = [item for item in sets if label(*item) in chosen.split(",")]
    inputs = DC_INPUTS if corner == "typical" else {"zero": DC_INPUTS["zero"]}
    with ThreadPoolExecutor(len(sets)) as pool:
        tables = list(pool.map(lambda item: study_set(top / label(*item), *item, inputs, periods), sets))

    # report each set against the reference
    reference = tables[sets.index(REFERENCE)] if REFERENCE in sets else None
    print(f"corner {corner}, {modulator.STARTUP} + {periods} periods")
    print("| options | TMAX (ns) | input | CPU s per period | edges outside | bit mean after start-up "
          "| density at settle 16/32/48/64 (FS) | against reference at 64 (FS) |")
    print("|---|---|---|---|---|---|---|---|")
    for (options, tmax), table in zip(sets, tables):
        for name, row in table.items():
            if row is None:
                print(f"| {options} | {tmax * 1e9:g} | {name} | stopped | | | | |")
                continue
            densities = " / ".join(f"{value:+.4f}" for value in row["densities"].values())
            difference = ""
            if reference and reference[name] is not None and 64 in row["densities"]:
                difference = f"{row['densities'][64] - reference[name]['densities'][64]:+.4f}"
            print(f"| {options} | {tmax * 1e9:g} | {name} | {row['per_period']:.2f} | {row['edges']} | {row['mean']:+.4f} | {densities} "
                  f"| {difference} |", flush=True)


if __name__ == "__main__":
    main()
