#!/usr/bin/env python3
"""Wake time of sccs_sram16x16 from the wake bench's waveforms.

The wake bench (benches/wake.sp) writes wake.txt (ngspice wrdata: a time column before
every vector) into $SIGNOFF_DIR; benches/wake.json names the edge k that samples PD low,
the read edge k+1 and the word that read must return.

A bit of Q is valid from the later of two times: its last crossing of VDD/2 in the run,
and the rise of SAE after edge k+1 (a Q that came up right by chance while VDDP ramped is
not yet a read). The wake time is from edge k to the last bit valid. It is printed only
when every bit ends at its expected value and the read before the sleep was right
(pre_sleep_errors, Q sampled at the times in pre_sleep_checks); otherwise wake_errors
counts the wrong bits and no wake time is printed, so the row fails as unmeasured.

Usage: wake_time.py META.json [WAVES.txt]   (default: $SIGNOFF_DIR/wake.txt)
"""

import json
import os
import sys

import numpy as np


def crossings(t, v, level):
    """Times at which v crosses level (linear interpolation), in order."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def wake_figures(t, clk, sae, qs, meta, vdd):
    """(wake time in s or None, number of wrong bits)."""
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


def pre_sleep_errors(t, qs, meta, vdd):
    """Wrong bits of the reads made before the sleep: Q sampled at each check's time."""
    errors = 0
    for when, word in meta.get("pre_sleep_checks", []):
        for bit, q in enumerate(qs):
            errors += (np.interp(when, t, q) > vdd / 2) != bool((word >> bit) & 1)
    return int(errors)


def load_waves(meta_path, waves_path):
    """(times, {column name: values}, meta) of the wake bench's wrdata file, whose columns
    are time, value, time, value, ... in the order of meta["columns"]."""
    meta = json.loads(open(meta_path).read())
    data = np.loadtxt(waves_path)
    return data[:, 0], dict(zip(meta["columns"][1:], data[:, 1::2].T)), meta


def main(meta_path, waves_path=None):
    waves_path = waves_path or os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt")
    t, named, meta = load_waves(meta_path, waves_path)
    vdd = float(os.environ.get("SIGNOFF_VDD", named["clk"].max()))
    qs = [named[f"q{c}"] for c in range(16)]
    before = pre_sleep_errors(t, qs, meta, vdd)
    print(f"pre_sleep_errors = {before}")
    t_wake, errors = wake_figures(t, named["clk"], named["sae"], qs, meta, vdd)
    print(f"wake_errors = {errors}")
    if before:
        print("wake: the read before the sleep was wrong, so the wake is not judged", file=sys.stderr)
        return 1
    if t_wake is None:
        print("wake: no correct read after wake, so no wake time", file=sys.stderr)
        return 1
    print(f"t_wake_ns = {t_wake * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
