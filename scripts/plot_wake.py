#!/usr/bin/env python3
"""Datasheet plots of the wake path from ngspice raw files (binary or ascii).

    plot_wake.py seq SEQ.raw OUT.png      wake_seq outputs through sleep and wake, with VDDP
    plot_wake.py header HEADER.raw OUT.png  pd_header: VDDP ramp and inrush current
"""
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_raw(path):
    """Return {vector name (lower case): numpy array} of the first plot in an ngspice raw file."""
    data = open(path, "rb").read()
    names, npts, nvars, pos = [], 0, 0, 0
    lines = iter(data.split(b"\n"))
    for line in lines:
        pos += len(line) + 1
        text = line.decode("ascii", "replace").strip()
        if text.startswith("No. Variables:"):
            nvars = int(text.split(":")[1])
        elif text.startswith("No. Points:"):
            npts = int(text.split(":")[1])
        elif text.startswith("Variables:"):
            for _ in range(nvars):
                l2 = next(lines)
                pos += len(l2) + 1
                names.append(l2.decode().split()[1].lower())
        elif text.startswith("Binary:"):
            arr = np.frombuffer(data[pos:pos + 8 * npts * nvars], dtype="<f8").reshape(npts, nvars)
            return {n: arr[:, i] for i, n in enumerate(names)}
        elif text.startswith("Values:"):
            vals = np.array(data[pos:].split()[: npts * (nvars + 1)], dtype=object)
            vals = vals.reshape(npts, nvars + 1)[:, 1:].astype(float)
            return {n: vals[:, i] for i, n in enumerate(names)}
    raise ValueError(f"{path}: no data found")


def plot_seq(raw, out):
    t = raw["time"] * 1e9
    rows = ["clk", "pd", "ready", "en", "clamp", "sleep", "vddp"]
    fig, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(7, 5.5))
    for ax, r in zip(axes, rows):
        ax.plot(t, raw[f"v({r})"], lw=0.9)
        ax.set_ylabel(r.upper(), rotation=0, ha="right", va="center", fontsize=8)
        ax.set_yticks([])
        for e in (50, 130, 190, 250, 270):
            ax.axvline(e + 0.025, color="0.8", lw=0.6, zorder=0)
    axes[-1].set_xlabel("time (ns); grey: edges sampling a PD change (wake 50, sleep 130, wake 190, 250, 270)", fontsize=8)
    fig.suptitle("wake_seq (kit cells, transistor level), tt 1.8 V 27 C, 50 MHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_header(raw, out):
    t = raw["time"] * 1e9
    keep = t < 12
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(t[keep], raw["v(sleep)"][keep], label="SLEEP")
    ax.plot(t[keep], raw["v(vddp)"][keep], label="VDDP (2.8 pF)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax2 = ax.twinx()
    ax2.plot(t[keep], raw["i(vhdr)"][keep] * 1e3, color="C2", lw=0.8, label="header current")
    ax2.set_ylabel("mA")
    fig.legend(loc="center left", bbox_to_anchor=(0.12, 0.55), fontsize=8)
    ax.set_title("pd_header wake from 0 V, driven by and2_1, tt 1.8 V 27 C", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    kind, raw, out = sys.argv[1:4]
    {"seq": plot_seq, "header": plot_header}[kind](read_raw(raw), out)
