#!/usr/bin/env python3
# Run a command and record the CPU seconds of every simulation and tool run under it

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


def bench_folder(entry):
    """A bench's run folder: SIGNOFF_DIR of a command bench's process, the working folder of ngspice."""
    environment = (entry / "environ").read_bytes().split(b"\0")
    for item in environment:
        if item.startswith(b"SIGNOFF_DIR="):
            return item.split(b"=", 1)[1].decode()
    if (entry / "comm").read_text().strip() == "ngspice":
        return os.readlink(entry / "cwd")
    return None


def tool_runs():
    """CPU seconds and run folder of each live process of a bench, by pid."""
    runs = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = bench_folder(entry)
            if folder is None:
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        runs[int(entry.name)] = (folder, (int(fields[11]) + int(fields[12])) / TICK)
    return runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", required=True, help="CSV of folder and CPU seconds per process of a bench")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        sys.exit("no command to run")

    # sample every bench process until the command ends
    process = subprocess.Popen(command)
    seen = {}
    status = None
    while status is None:
        for pid, (folder, seconds) in tool_runs().items():
            seen[pid] = (folder, max(seconds, seen.get(pid, (folder, 0.0))[1]))
        time.sleep(POLL)
        status = process.poll()

    with open(args.record, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "folder", "cpu_seconds"])
        for pid, (folder, seconds) in sorted(seen.items()):
            writer.writerow([pid, folder, f"{seconds:.2f}"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"recorded {len(seen)} bench processes in {args.record}", flush=True)
    print(f"CPU of the whole command: {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
