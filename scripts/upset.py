#!/usr/bin/env python3
"""Recovery of SCCS cells after a strike, from the waveforms of benches/strike.sp
or benches/dnu.sp (wrdata, one column a net, names SV_TAG_K as written by
scripts/gen_upset_decks.py: S shape, V stored value, TAG struck nodes, K node).

A node is in its band when it is within 10% of VDD of the rail it held before
the strike (stored 1: I1 = I3 = I5 high). A cell's recovery time is from the
strike to the first sample after the last one with any node out of its band.
A cell that is out of band at the end of the run, or was already out of band
before the strike, gets the whole window after the strike (the run's length),
so a lost cell always gives a large figure and never a missing one.

    python3 scripts/upset.py strike   prints t_recover_ns (worst case)
    python3 scripts/upset.py dnu      prints pairs_recovered (smaller of the
                                      two stored values' counts of pairs that
                                      recover within 2 ns under every shape)
                                      and exempt_lost (exempt pairs of
                                      scripts/cell_pairs.py that do not recover
                                      for both values, or were not simulated)

Reads $SIGNOFF_DIR/<bench>.dat (or --file NAME there, or --data PATH). Only the figures are printed
as "name = number"; the per-case lines and tables have no "=".
"""
import argparse
import os
import sys
from collections import defaultdict

import numpy as np

from cell_pairs import EXEMPT, pair_name
from gen_upset_decks import high   # the stored-value rule the decks' .ic cards follow

BAND = 0.10          # share of VDD around the rail
DNU_LIMIT_NS = 2.0   # a pair counts as recovered within this time


def load(path):
    """Column names and data of a wrdata file written with wr_vecnames and
    wr_singlescale."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return names, data


def cells(names):
    """Group the node columns by cell: {(shape, value, tag): {node: column}}."""
    out = defaultdict(dict)
    for i, name in enumerate(names):
        parts = name.split("_")
        if len(parts) != 3 or len(parts[0]) != 2:
            continue
        shape, value = parts[0][0], int(parts[0][1])
        out[(shape, value, parts[1])][int(parts[2])] = i
    for key, nodes in out.items():
        if sorted(nodes) != [1, 2, 3, 4, 5, 6]:
            raise ValueError(f"cell {key} has nodes {sorted(nodes)}")
    return dict(out)


def recovery_ns(t, v, highs, vdd, t0):
    """Recovery time in ns of one cell.

    t: times (s); v: (6, len(t)) node voltages; highs: six booleans, the rail
    each node held; vdd: supply (scalar or per sample); t0: strike time (s).
    Returns (time_ns, recovered)."""
    rails = np.where(np.asarray(highs)[:, None], vdd, 0.0)
    bad = np.any(np.abs(v - rails) > BAND * vdd, axis=0)
    window = (t[-1] - t0) * 1e9
    before = t < t0 - 1e-12   # a sample on the strike itself may already move
    if np.any(bad[before]) or bad[-1]:
        return window, False
    after = np.nonzero(bad & ~before)[0]
    if after.size == 0:
        return 0.0, True
    return (t[after[-1] + 1] - t0) * 1e9, True


def evaluate(names, data, t0):
    """{(shape, value, tag): (time_ns, recovered)} for every cell of the file."""
    t = data[:, 0]
    if "vdd" not in names:
        raise ValueError("the data has no vdd column")
    vdd = data[:, names.index("vdd")]
    out = {}
    for (shape, value, tag), cols in sorted(cells(names).items()):
        v = np.stack([data[:, cols[k]] for k in range(1, 7)])
        highs = [high(value, k) for k in range(1, 7)]
        out[(shape, value, tag)] = recovery_ns(t, v, highs, vdd, t0)
    return out


def nodes(tag):
    return "/".join(f"I{c}" for c in tag)


def report_strike(res):
    for (shape, value, tag), (tr, ok) in sorted(res.items()):
        print(f"case shape {shape} stored {value} struck {nodes(tag):7s} "
              f"recovery {tr:7.3f} ns {'' if ok else 'NOT RECOVERED'}")
    worst = max(tr for tr, _ in res.values())
    print(f"t_recover_ns = {worst:.4f}")
    return worst


def report_dnu(res):
    shapes = sorted({s for s, _, _ in res})
    counts = {}
    recovered = {}
    for value in (1, 0):
        tags = sorted({tag for s, v, tag in res if v == value})
        print(f"pairs, stored {value}: recovery in ns for shape(s) {', '.join(shapes)}; "
              f"recovered means every shape within {DNU_LIMIT_NS} ns")
        good = []
        for tag in tags:
            times = [res[(s, value, tag)] for s in shapes]
            ok = all(r and tr <= DNU_LIMIT_NS for tr, r in times)
            cols = " ".join(f"{tr:7.3f}{'' if r else '*'}" for tr, r in times)
            print(f"  {nodes(tag):6s} {cols}   {'recovered' if ok else 'lost'}")
            if ok:
                good.append(nodes(tag))
        counts[value] = len(good)
        recovered[value] = set(good)
        print(f"  count stored {value}: {len(good)} of {len(tags)} ({' '.join(good)})")
    print("  (* the cell did not recover within the run)")
    n = min(counts.values())
    print(f"pairs_recovered = {n}")

    # An exempt pair missing from the run counts as lost, so a short deck cannot pass.
    lost = 0
    for pair in EXEMPT:
        simulated = all(any(v == value and tag == "".join(map(str, pair)) for _, v, tag in res)
                        for value in (1, 0))
        kept = [value for value in (1, 0) if pair_name(pair) in recovered[value]]
        if not simulated:
            state = "not simulated for both values"
        elif len(kept) == 2:
            state = "recovered for both values"
        else:
            state = "lost for stored " + " and ".join(str(v) for v in (1, 0) if v not in kept)
        lost += state != "recovered for both values"
        print(f"exempt pair {pair_name(pair)}: {state}")
    print(f"exempt_lost = {lost}")
    return n, lost


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["strike", "dnu"])
    ap.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/<bench>.dat)")
    ap.add_argument("--file", help="file name in $SIGNOFF_DIR, in place of <bench>.dat")
    ap.add_argument("--t0", type=float, default=1e-9, help="strike time, s")
    args = ap.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                     args.file or f"{args.bench}.dat")
    names, data = load(path)
    res = evaluate(names, data, args.t0)
    if not res:
        sys.exit(f"{path}: no cell columns")
    (report_strike if args.bench == "strike" else report_dnu)(res)


if __name__ == "__main__":
    main()
