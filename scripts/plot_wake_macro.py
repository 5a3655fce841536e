#!/usr/bin/env python3
"""Datasheet plot of the macro's wake: CLK, VDDP, SAE, READY and Q[15:0] around the edge that
samples PD low, from one start's waveforms of the wake bench (wake_collapsed.txt, ngspice
wrdata) and benches/wake.json.

Usage: plot_wake_macro.py WAKE.txt benches/wake.json OUT.png
"""
import sys

import matplotlib

from wake_time import load_waves

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(waves, meta_path, out):
    t, named, meta = load_waves(meta_path, waves)
    t = t * 1e9
    t_k = meta["t_edge_k"] * 1e9
    keep = (t > t_k - 45) & (t < t_k + 35)
    fig, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t[keep], named["clk"][keep], label="CLK")
    axes[0].plot(t[keep], named["vddp"][keep], label="VDDP")
    axes[1].plot(t[keep], named["sae"][keep], color="C2", label="SAE")
    axes[1].plot(t[keep], named["ready"][keep], color="C4", label="READY")
    for bit in range(16):
        axes[2].plot(t[keep], named[f"q{bit}"][keep], lw=0.8, color="C3" if (meta["expected"] >> bit) & 1 else "C0")
    axes[2].plot([], [], color="C3", label="Q bits that read 1")
    axes[2].plot([], [], color="C0", label="Q bits that read 0")
    for ax in axes:
        ax.axvline(t_k, color="k", lw=0.6, ls=":")
        ax.axvline(meta["t_edge_k1"] * 1e9, color="k", lw=0.6, ls="--")
        ax.set_ylabel("V")
        ax.legend(loc="upper left", fontsize=7)
    axes[0].set_title("sccs_sram16x16 wake at tt: edge k (dotted) samples PD low, edge k+1 (dashed) reads", fontsize=9)
    axes[2].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
