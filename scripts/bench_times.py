#!/usr/bin/env python3
"""Print the wall time of each bench run of a signoff run, from its run folders.

signoff writes each run's deck (run.sp) before ngspice starts and its logs (run.log, then
post.log) as it goes, in build/signoff/NAME/spec/BENCH/POINT/; a command bench's run starts
with command.log.cmd and ends with command.log. A run's time is from the first file's
modification to the last log's; a bench's line gives its runs' longest and total.

Usage: bench_times.py build/signoff/NAME/report.json
"""

import sys
from pathlib import Path


def run_seconds(folder, start="run.sp"):
    deck = folder / start
    logs = [p for p in (folder / "run.log", folder / "post.log", folder / "command.log") if p.exists()]
    if not deck.exists() or not logs:
        return None
    return max(p.stat().st_mtime for p in logs) - deck.stat().st_mtime


def bench_times(spec):
    """{bench: [(point, seconds), ...]} for every run folder under spec/."""
    found = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = []
        # a deck's run starts with run.sp, a command's with command.log.cmd
        for folder in sorted([*bench.rglob("run.sp"), *bench.rglob("command.log.cmd")]):
            seconds = run_seconds(folder.parent, folder.name)
            if seconds is not None:
                runs.append((str(folder.parent.relative_to(bench)), seconds))
        found[bench.name] = runs
    return found


def main(report):
    spec = Path(report).parent / "spec"
    if not spec.is_dir():
        print(f"bench times: no run folders in {spec}")
        return 1
    print(f"{'bench':14} {'runs':>5} {'longest s':>10} {'total s':>9}  longest run")
    for name, runs in bench_times(spec).items():
        if not runs:
            print(f"{name:14} {0:5d}")
            continue
        point, longest = max(runs, key=lambda run: run[1])
        print(f"{name:14} {len(runs):5d} {longest:10.0f} {sum(s for _, s in runs):9.0f}  {point}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
