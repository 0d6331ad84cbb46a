#!/usr/bin/env python3
# Bench run times from a sign-off run folder

import sys
from pathlib import Path


def run_seconds(folder):
    """From the first file written for a run to the last one, in seconds."""
    starts = [folder / name for name in ("run.sp", "header.spice") if (folder / name).exists()]
    ends = [path for path in folder.iterdir() if path.is_file()]
    if not starts or not ends:
        raise ValueError(f"{folder}: no run files")
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sadrctrim") / "spec"
    if not top.is_dir():
        sys.exit(f"{top}: no sign-off run to time")

    # sum the runs of each bench
    for bench in sorted(path for path in top.iterdir() if path.is_dir()):
        runs = [path for path in bench.rglob("*") if path.is_dir() and any((path / name).exists() for name in ("run.sp", "header.spice"))]
        if not runs:
            continue
        seconds = [run_seconds(run) for run in runs]
        print(f"{bench.name:14s} {len(runs):3d} runs  longest {max(seconds):7.1f} s  sum {sum(seconds):8.1f} s")


if __name__ == "__main__":
    main()
