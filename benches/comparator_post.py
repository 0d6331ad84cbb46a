#!/usr/bin/env python3
# Comparator bench figures from its record

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from modulator import BIT_DELAY, DECISION_WINDOW, PERIOD, SAMPLING_INSTANT  # noqa: E402
from sadrctrim import measure  # noqa: E402

STARTUP = 8
PERIODS = 64


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    times, values = measure.read_wrdata(folder / "comparator.txt")
    bit, clock, v1 = values[:, 0], values[:, 1], values[:, 2]

    # decisions against the sign of v1 at each sampling instant
    first = STARTUP * PERIOD + SAMPLING_INSTANT
    bits = measure.bits_at(times, bit, first + BIT_DELAY, PERIOD, PERIODS, vdd)
    sampled = np.interp(first + PERIOD * np.arange(PERIODS), times, v1)
    if np.any(np.abs(sampled) < 0.5e-3):
        raise SystemExit("an input sample sits at zero, so the expected decision is undefined")
    wrong = int(np.count_nonzero(bits != np.sign(sampled)))

    # decision time from the comparator clock's rise to each bit edge
    starts = measure.crossings(times, clock, vdd / 2, rising=True)
    edges = measure.crossings(times, bit, vdd / 2)
    edges = edges[edges >= first]
    if edges.size < PERIODS // 4:
        raise SystemExit(f"only {edges.size} bit edges in {PERIODS} periods, the alternating input should give 32")
    before = np.searchsorted(starts, edges) - 1
    decision_ns = float(np.max(edges - starts[before])) * 1e9

    print(f"wrong_decisions = {wrong}")
    print(f"decision_ns = {decision_ns:.4f}")
    print(f"edges_outside = {measure.edges_outside(times, bit, first, PERIOD, DECISION_WINDOW, vdd)}")


if __name__ == "__main__":
    main()
