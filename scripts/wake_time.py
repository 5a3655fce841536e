#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake_time.py: wake time and READY from the wake bench
# ------------------------------------------------------------------------------
# usage: wake_time.py META.json [FOLDER]   (FOLDER holds the runs' wrdata files; default $SIGNOFF_DIR)

import json
import os
import sys
from pathlib import Path

import numpy as np

START_TOLERANCE = 0.1   # V: VDDP at edge k against its .ic level
IGNORED_IC = "IC on non-existent node"


def crossings(t, v, level):
    """Times at which v crosses level (linear interpolation), in order."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def wake_figures(t, clk, sae, qs, meta, vdd):
    """(wake time in s or None, number of wrong bits). A bit is valid from its last crossing
    or from SAE's rise after edge k+1, whichever is later, because a Q that came up right
    while VDDP ramped is not yet a read. The run ends at edge k+2, so a bit that ends right
    was valid before that edge."""
    half = vdd / 2
    t_k, t_k1 = meta["t_edge_k"], meta["t_edge_k1"]
    rises = [x for x in crossings(t, sae, half) if x > t_k1 and sae[np.searchsorted(t, x)] > half]
    if not rises:
        return None, len(qs)
    t_sae = rises[0]
    valid, errors = [], 0
    for bit, q in enumerate(qs):
        expected = (meta["expected"] >> bit) & 1
        if (q[-1] > half) != bool(expected):
            errors += 1
            continue
        last = crossings(t, q, half)
        valid.append(max(last[-1] if len(last) else t_sae, t_sae))
    if errors:
        return None, errors
    return max(valid) - t_k, 0


def ready_errors(t, ready, t_wake, meta, vdd):
    """READY's wrong events: high anywhere in cycle k, and not high from Q valid to the end."""
    half = vdd / 2
    cycle_k = (t >= meta["t_edge_k"]) & (t <= meta["t_edge_k1"])
    errors = int(ready[cycle_k].max() > half)
    if t_wake is None:
        return errors + 1
    awake = t >= meta["t_edge_k"] + t_wake
    return errors + int(ready[awake].min() < half)


def start_held(t, vddp, level, meta):
    """VDDP at edge k within START_TOLERANCE of the level it started from."""
    return abs(np.interp(meta["t_edge_k"], t, vddp) - level) <= START_TOLERANCE


def load_waves(meta_path, waves_path):
    """(times, {column name: values}, meta) of one wrdata file, whose columns are time, value,
    time, value, ... in the order of meta["columns"]."""
    meta = json.loads(Path(meta_path).read_text())
    data = np.loadtxt(waves_path)
    return data[:, 0], dict(zip(meta["columns"][1:], data[:, 1::2].T)), meta


def judge(meta_path, waves_path, level, vdd=None):
    """(wake time in s or None, wrong bits, READY errors) of one start. A start whose VDDP
    drifted before edge k did not test the level it names, so it counts as a wrong read."""
    t, named, meta = load_waves(meta_path, waves_path)
    vdd = vdd or named["clk"].max()
    qs = [named[f"q{c}"] for c in range(16)]
    t_wake, errors = wake_figures(t, named["clk"], named["sae"], qs, meta, vdd)
    if not start_held(t, named["vddp"], level, meta):
        print(f"wake: VDDP left its start level of {level} V before edge k", file=sys.stderr)
        t_wake, errors = None, errors + 1
    return t_wake, errors, ready_errors(t, named["ready"], t_wake, meta, vdd)


def main(meta_path, folder=None):
    # each start's figures, then the totals; no t_wake_ns unless every start read right
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    meta = json.loads(Path(meta_path).read_text())
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    times, wrong, ready = [], 0, 0

    # ngspice drops an .ic on a node that is not there with only a warning
    log = folder / "run.log"
    if not log.exists():
        print(f"wake: no {log}, so the start state cannot be checked", file=sys.stderr)
        return 1
    if IGNORED_IC in log.read_text(errors="replace"):
        print(f"wake: {log} has an ignored .ic, so the start state is not the one named", file=sys.stderr)
        return 1
    for start in meta["starts"]:
        t_wake, errors, late = judge(meta_path, folder / start["waves"], start["vddp"], vdd)
        print(f"wake_errors_{start['name']} = {errors}")
        print(f"ready_errors_{start['name']} = {late}")
        if t_wake is not None:
            print(f"t_wake_{start['name']}_ns = {t_wake * 1e9:.4f}")
        times.append(t_wake)
        wrong += errors
        ready += late
    print(f"wake_errors = {wrong}")
    print(f"ready_errors = {ready}")
    if None in times:
        print("wake: a start gave no correct read after wake, so no wake time", file=sys.stderr)
        return 1
    print(f"t_wake_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
