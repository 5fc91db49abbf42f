#!/usr/bin/env python3
"""CPU time of each bench run of a signoff run, sampled from /proc while it runs.

Usage: cpu_times.py PID RUN_FOLDER
Watches every process whose working folder lies under RUN_FOLDER/spec until PID exits, then prints
the CPU seconds (user and system) of each bench at each corner. A process is read every half second,
so a run's last half second, and a run shorter than that, can be missed.
"""

import os
import sys
import time
from collections import defaultdict
from pathlib import Path

INTERVAL = 0.5
TICKS = os.sysconf("SC_CLK_TCK")


def cpu_seconds(pid):
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def sample(spec, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = Path(os.readlink(f"/proc/{entry.name}/cwd"))
            if spec not in folder.parents and folder != spec:
                continue
            seen[int(entry.name)] = (folder, cpu_seconds(entry.name))
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: cpu_times.py PID RUN_FOLDER")
    watched = int(sys.argv[1])
    spec = (Path(sys.argv[2]).resolve() / "spec")
    seen = {}
    while Path(f"/proc/{watched}").exists():
        sample(spec, seen)
        time.sleep(INTERVAL)

    totals = defaultdict(float)
    processes = defaultdict(int)
    for folder, seconds in seen.values():
        parts = folder.relative_to(spec).parts
        key = (parts[0], parts[1]) if len(parts) > 1 else (parts[0] if parts else "-", "-")
        totals[key] += seconds
        processes[key] += 1
    if not totals:
        print("CPU times: no bench process was seen")
        return
    print(f"{'bench':<16} {'corner':<10} {'processes':>9} {'CPU s':>9}")
    for (bench, corner), seconds in sorted(totals.items()):
        print(f"{bench:<16} {corner:<10} {processes[(bench, corner)]:>9} {seconds:>9.0f}")
    print(f"{'all benches':<27} {sum(processes.values()):>9} {sum(totals.values()):>9.0f}")


if __name__ == "__main__":
    main()
