#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_wake_case.py: hand-made waveforms of the wake bench
# ------------------------------------------------------------------------------
# Writes wake_meta.json, wake_collapsed.txt and wake_partial.txt in the current folder
# (tests/cases/) in ngspice's wrdata form, a time column before every vector.
import json

import numpy as np

VDD = 1.8
T_K, T_K1 = 125e-9, 145e-9
WORD = 0x5555


def start(vddp_start, t_q50):
    """One run: VDDP from its start level ramps after edge k, SAE is high from 147 to 148.5 ns,
    READY crosses 50% at 145.3 ns, and the 1-bits of the word cross 50% at t_q50."""
    t = np.unique(np.concatenate([np.arange(0, 200.001e-9, 1e-9), np.arange(144e-9, 149e-9, 0.02e-9),
                                  np.arange(125.5e-9, 130.5e-9, 0.1e-9)]))
    clk = np.where((t % 20e-9) < 10e-9, VDD, 0.0)
    sae = np.where((t > 147e-9) & (t < 148.5e-9), VDD, 0.0)
    vddp = vddp_start + np.clip((t - 126e-9) / 1e-9, 0, 1) * (VDD - vddp_start)
    ready = np.clip((t - 145.2e-9) / 0.2e-9, 0, 1) * VDD
    cols = [clk, sae, vddp, ready]
    for c in range(16):
        q = np.clip((t - t_q50 + 0.1e-9) / 0.2e-9, 0, 1) * VDD if (WORD >> c) & 1 else np.zeros_like(t)
        if c == 3:
            # a Q that glitches high while VDDP ramps
            q = np.where((t > 126e-9) & (t < 130e-9), VDD, 0.0)
        cols.append(q)
    return np.column_stack(sum([[t, v] for v in cols], []))


starts = [("collapsed", 0.0, 147.6e-9), ("partial", 0.6, 147.3e-9)]
for name, level, t_q50 in starts:
    np.savetxt(f"wake_{name}.txt", start(level, t_q50), fmt="%.5e")
meta = {"t_edge_k": T_K, "t_edge_k1": T_K1, "expected": WORD,
        "starts": [{"name": name, "vddp": level, "waves": f"wake_{name}.txt"} for name, level, _ in starts],
        "columns": ["time", "clk", "sae", "vddp", "ready"] + [f"q{c}" for c in range(16)]}
with open("wake_meta.json", "w") as out:
    out.write(json.dumps(meta, indent=1) + "\n")
