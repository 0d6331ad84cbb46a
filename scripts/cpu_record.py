#!/usr/bin/env python3
# Run a command and record the CPU seconds of every ngspice run under it

import argparse
import csv
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
POLL = 0.5


def ngspice_runs():
    """CPU seconds and working folder of each live ngspice process, by pid."""
    runs = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        runs[int(entry.name)] = (folder, (int(fields[11]) + int(fields[12])) / TICK)
    return runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", required=True, help="CSV of folder and CPU seconds per ngspice run")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        sys.exit("no command to run")

    # sample every ngspice process until the command ends
    process = subprocess.Popen(command)
    seen = {}
    status = None
    while status is None:
        for pid, (folder, seconds) in ngspice_runs().items():
            seen[pid] = (folder, max(seconds, seen.get(pid, (folder, 0.0))[1]))
        time.sleep(POLL)
        status = process.poll()

    with open(args.record, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "folder", "cpu_seconds"])
        for pid, (folder, seconds) in sorted(seen.items()):
            writer.writerow([pid, folder, f"{seconds:.2f}"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"recorded {len(seen)} ngspice runs in {args.record}", flush=True)
    print(f"CPU of the whole command: {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
