#!/usr/bin/env python3
# ============================================================================
# plot_strike.py: storage nodes of the slowest single-node strike
# ============================================================================
"""Plot I1..I6 of the cell that recovers last in the strike bench's waveforms.

    plot_strike.py STRIKE.dat OUT.png [--corner tt]
"""
import argparse

import matplotlib
import numpy as np

from upset import BAND, evaluate, load, nodes

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STRIKE_S = 1e-9
SHAPES = {"a": "5 ps / 150 ps", "b": "0.1 ps / 3 ps"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    names, data = load(args.data)
    results = evaluate(names, data, STRIKE_S)
    if len(results) != 24:
        raise SystemExit(f"{args.data}: {len(results)} strikes, 24 expected")
    (shape, value, tag), (t_recover, recovered) = max(results.items(), key=lambda item: item[1][0])
    if not recovered:
        raise SystemExit(f"{args.data}: shape {shape}, stored {value}, {nodes(tag)} did not recover")

    t = (data[:, 0] - STRIKE_S) * 1e9
    vdd = data[0, names.index("vdd")]
    keep = (t > -0.2) & (t < 1.5)

    # Bands: every node within 10% of its rail counts as recovered
    fig, ax = plt.subplots(figsize=(7, 4))
    for rail in (0.0, vdd):
        ax.axhspan(rail - BAND * vdd, rail + BAND * vdd, color="0.92", zorder=0)
    for k in range(1, 7):
        column = names.index(f"{shape}{value}_{tag}_{k}")
        ax.plot(t[keep], data[keep, column], lw=1.6 if str(k) in tag else 0.9, label=f"I{k}")
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.axvline(t_recover, color="k", lw=0.6, ls="--")

    ax.set_xlabel("time from the strike (ns); dashed: every node back in its band", fontsize=8)
    ax.set_ylabel("V", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.legend(loc="center right", fontsize=7, ncol=2)
    ax.set_title(f"30 fC on {nodes(tag)}, stored {value}, pulse {SHAPES[shape]}: slowest of "
                 f"{len(results)} strikes at {args.corner}, back in {t_recover:.3f} ns", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
