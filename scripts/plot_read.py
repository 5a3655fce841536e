#!/usr/bin/env python3
# ============================================================================
# plot_read.py: the read bench's waveforms of the live column
# ============================================================================
"""Plot the two reads of row 15 in benches/read.sp from an ngspice raw file.

    plot_read.py READ.raw OUT.png [--corner tt]
"""
import argparse

import matplotlib

from plot_wake import read_raw

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Read edges of benches/read.sp (ns): edge 2 reads the stored 1, edge 4 the written 0
READS = ((25.0, "edge 2: row 15 reads 1"), (65.0, "edge 4: row 15 reads 0 after the write"))
BEFORE_NS = 0.5
AFTER_NS = 4.5

ROWS = (
    (("v(clk)", "CLK"),),
    (("v(xtop.wl15)", "WL15"), ("v(xtop.sae)", "SAE")),
    (("v(xtop.xcol15.bl)", "BL"), ("v(xtop.xcol15.bln)", "BLN")),
    (("v(q15)", "Q15"),),
)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    raw = read_raw(args.raw)
    missing = [name for row in ROWS for name, _ in row if name not in raw]
    if missing:
        raise SystemExit(f"{args.raw}: no vectors {', '.join(missing)}")
    t = raw["time"] * 1e9

    fig, axes = plt.subplots(len(ROWS), len(READS), figsize=(7, 4.2), sharex="col", sharey="row")
    for column, (edge, title) in enumerate(READS):
        keep = (t > edge - BEFORE_NS) & (t < edge + AFTER_NS)
        for row, traces in enumerate(ROWS):
            ax = axes[row][column]
            for (name, label), colour in zip(traces, ("C0", "C3")):
                ax.plot(t[keep], raw[name][keep], lw=0.9, color=colour, label=label)
            ax.tick_params(labelsize=7)
            if column == 0:
                ax.set_ylabel("V", fontsize=7)
                ax.legend(loc="center right", fontsize=6, frameon=False)
        axes[0][column].set_title(title, fontsize=8)
        axes[-1][column].set_xlabel("time (ns)", fontsize=7)

    fig.suptitle(f"sccs_sram16x16 read of column 15 (drawn slice, extracted), {args.corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
