#!/usr/bin/env python3
# Bench wall and CPU times from sign-off run folders and the CPU record of their processes

import csv
import sys
from pathlib import Path


def run_seconds(folder):
    """From the first file written for a run to the last one, in seconds."""
    starts = [folder / name for name in ("run.sp", "header.spice") if (folder / name).exists()]
    ends = [path for path in folder.iterdir() if path.is_file()]
    if not starts or not ends:
        raise ValueError(f"{folder}: no run files")
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def read_record(path):
    """CPU seconds of each bench process, by its run folder."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no bench processes recorded")
    return [(Path(row["folder"]), float(row["cpu_seconds"])) for row in rows]


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: bench_times.py CPU_RECORD SIGNOFF_FOLDER ...")
    record = read_record(sys.argv[1])
    total = 0.0

    # sum the runs of each bench
    for top in map(Path, sys.argv[2:]):
        spec = top / "spec"
        if not spec.is_dir():
            sys.exit(f"{spec}: no sign-off run to time")
        print(f"{top.name}: bench, runs, longest and summed wall time, CPU of its processes")
        config_cpu = 0.0
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [path for path in bench.rglob("*")
                    if path.is_dir() and any((path / name).exists() for name in ("run.sp", "header.spice"))]
            if not runs:
                continue
            seconds = [run_seconds(run) for run in runs]
            root = bench.resolve()
            cpu = sum(value for folder, value in record if folder == root or root in folder.parents)
            config_cpu += cpu
            print(f"  {bench.name:16s} {len(runs):3d} runs  longest {max(seconds):7.1f} s  "
                  f"sum {sum(seconds):8.1f} s  CPU {cpu:8.1f} s")
        print(f"  CPU of {top.name}: {config_cpu:.0f} s ({config_cpu / 3600:.2f} h)")
        total += config_cpu
    print(f"CPU sum of every bench: {total:.0f} s ({total / 3600:.2f} h), processes sampled every 0.5 s")


if __name__ == "__main__":
    main()
