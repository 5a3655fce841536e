#!/usr/bin/env python3
# ============================================================================
# plot_offset.py: histogram of the sense amplifier's offset samples
# ============================================================================
"""Histogram of offset_mv over the mismatch samples of one signoff sim of the offset bench.

    plot_offset.py SPEC_FOLDER OUT.png [--corner ss] [--samples 50]

SPEC_FOLDER is the run's spec/ folder: offset/CORNER_sample_N/run.log and values.csv.
"""
import argparse
import csv
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(offset_mv|offset_bracketed|offset_repeat_ok) = (\S+)$", re.M)


def samples(folder, corner, count):
    """Offsets in mV, one a sample; every sample must be bracketed and repeat."""
    offsets = []
    for n in range(1, count + 1):
        log = Path(folder, "offset", f"{corner}_sample_{n}", "run.log")
        if not log.exists():
            raise SystemExit(f"{log}: missing")
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        if len(figures) != 3 or figures["offset_bracketed"] != 1 or figures["offset_repeat_ok"] != 1:
            raise SystemExit(f"{log}: no valid offset ({figures})")
        offsets.append(figures["offset_mv"])
    return np.array(offsets)


def statistics(folder):
    """signoff's own mean and sigma of the row's samples, from values.csv."""
    found = {}
    with open(Path(folder, "values.csv"), newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] in ("sa_offset_mean", "sa_offset_sigma"):
                found[line["row"]] = float(line["value"])
    if len(found) != 2:
        raise SystemExit(f"{folder}/values.csv: no sa_offset_mean and sa_offset_sigma")
    return found["sa_offset_mean"], found["sa_offset_sigma"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--samples", type=int, default=50)
    args = parser.parse_args()

    offsets = samples(args.folder, args.corner, args.samples)
    mean, sigma = statistics(args.folder)

    # Cross-check against signoff's figures, so that the plot shows the run the rows judged
    if abs(offsets.mean() - mean) > 0.01 or abs(offsets.std(ddof=1) - sigma) > 0.01:
        raise SystemExit(f"samples give mean {offsets.mean():.3f}, sigma {offsets.std(ddof=1):.3f}; "
                         f"values.csv {mean:.3f}, {sigma:.3f}")

    fig, ax = plt.subplots(figsize=(7, 4))
    edges = np.arange(np.floor(offsets.min() / 10) * 10, np.ceil(offsets.max() / 10) * 10 + 10, 10)
    ax.hist(offsets, bins=edges, color="C0", edgecolor="white")
    ax.axvspan(-10, 10, color="C2", alpha=0.2, zorder=0, label="sa_offset_mean limit (+-10 mV)")
    ax.axvline(mean, color="C3", lw=1.2, label=f"mean {mean:.1f} mV")
    for side in (-4, 4):
        ax.axvline(mean + side * sigma, color="C3", lw=0.8, ls="--")
    ax.plot([], [], color="C3", lw=0.8, ls="--", label=f"mean +- 4 sigma (sigma {sigma:.1f} mV)")
    ax.set_xlabel("input-referred offset, V(BL) - V(BLN) at which Q flips (mV)", fontsize=8)
    ax.set_ylabel("samples", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.legend(loc="upper left", fontsize=7)
    ax.set_title(f"sense_amp (drawn, extracted) on loaded bitlines, {args.corner}, "
                 f"{len(offsets)} mismatch samples", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
