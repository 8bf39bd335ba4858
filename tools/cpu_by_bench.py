#!/usr/bin/env python3
"""CPU time of a run by its run folders, from /proc sampled every INTERVAL seconds.

python3 tools/cpu_by_bench.py --root BUILD_SIGNOFF --pid PID --out cpu.txt

Every process whose working folder lies under ROOT is charged to the first DEPTH folders below ROOT
(for signoff's build/signoff/NAME: spec, the bench and its point). A process's user and system time are read from
/proc/PID/stat at each sample, so a process loses at most one interval of its time; a process that
never lived through a sample is not seen at all. It stops when PID exits and writes one line a
folder, and the total, in CPU-minutes."""

import argparse
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def sample(root, depth, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{entry.name}/cwd")
            stat = Path(f"/proc/{entry.name}/stat").read_text()
        except OSError:
            continue
        if not cwd.startswith(root + "/"):
            continue
        fields = stat.rsplit(")", 1)[1].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        start = fields[19]
        parts = Path(cwd).relative_to(root).parts
        key = "/".join(parts[:depth]) if parts else "."
        command = stat.split("(", 1)[1].rsplit(")", 1)[0]
        seen[(entry.name, start)] = (key, command, cpu)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", required=True, help="folder whose run folders are charged")
    parser.add_argument("--pid", type=int, required=True, help="stop when this process exits")
    parser.add_argument("--depth", type=int, default=3, help="folders below ROOT that name a point")
    parser.add_argument("--interval", type=float, default=2.0)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    root = str(Path(args.root).resolve())
    seen = {}
    while Path(f"/proc/{args.pid}").exists():
        sample(root, args.depth, seen)
        time.sleep(args.interval)
    by_folder = defaultdict(float)
    by_command = defaultdict(float)
    for key, command, cpu in seen.values():
        by_folder[key] += cpu
        by_command[command] += cpu
    lines = [f"{key:60s} {cpu / 60:8.2f}" for key, cpu in sorted(by_folder.items())]
    lines += ["", *(f"{command:60s} {cpu / 60:8.2f}" for command, cpu in sorted(by_command.items()))]
    lines += ["", f"{'total (CPU-minutes)':60s} {sum(by_folder.values()) / 60:8.2f}"]
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
