#!/usr/bin/env python3
"""Print the run time of each bench of finished sign-off runs, from their run folders.

Each ngspice run is one thread, so its elapsed time from the start of its log to the last log
line stands for its CPU time when the machine is not oversubscribed. The flow's OpenROAD steps
run two threads.
"""

import pathlib
import subprocess
import sys


def started(deck, log):
    # Sign-off writes a deck before a core is free for it, so a run starts when its log is
    # created. Where the file system keeps no creation time, the deck's time stands in.
    result = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True)
    created = int(result.stdout) if result.returncode == 0 and result.stdout.strip().isdigit() else 0
    return created if created > 0 else deck.stat().st_mtime


def bench_times(folder):
    spec = pathlib.Path(folder) / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        sys.exit(f"bench_times: no bench run folders under {spec}")
    rows = []
    for bench in benches:
        times = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            # A deck bench leaves run.sp and run.log, a command bench command.log.cmd and command.log
            deck, log = run / "run.sp", run / "run.log"
            if not deck.exists():
                deck, log = run / "command.log.cmd", run / "command.log"
            if not (deck.exists() and log.exists()):
                sys.exit(f"bench_times: {run} has no deck or command, or no log")
            times.append(log.stat().st_mtime - started(deck, log))
        if not times:
            sys.exit(f"bench_times: {bench} has no runs")
        rows.append((bench.name, times))
    return rows


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: bench_times.py build/signoff/NAME [build/signoff/NAME ...]")
    print(f"{'configuration':18s} {'bench':10s} {'runs':>4s} {'total min':>9s} {'longest min':>11s}")
    grand = 0.0
    for folder in sys.argv[1:]:
        for name, times in bench_times(folder):
            grand += sum(times)
            print(f"{pathlib.Path(folder).name:18s} {name:10s} {len(times):4d} {sum(times) / 60:9.1f} "
                  f"{max(times) / 60:11.1f}")
    print(f"{'all':18s} {'benches':10s} {'':4s} {grand / 60:9.1f}")


if __name__ == "__main__":
    main()
