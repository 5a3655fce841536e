#!/usr/bin/env python3
"""Writes wake_waves.txt and wake_meta.json, the hand-made case of tests/test_wake_time.py.

Edge k at 125 ns, read edge k+1 at 145 ns, SAE high from 147 to 148.5 ns; the 1-bits of
0x5555 ramp from 0 to 1.8 V between 147.5 and 147.7 ns (50% at 147.6 ns); bit 3 (expected
0) is high from 126 to 130 ns, as a Q that glitches while VDDP ramps. The format is
ngspice's wrdata: a time column before every vector. Run from tests/cases/.
"""
import json

import numpy as np

t = np.unique(np.concatenate([np.arange(0, 200.001e-9, 1e-9), np.arange(146e-9, 149e-9, 0.02e-9),
                              np.arange(125.5e-9, 130.5e-9, 0.1e-9)]))
vdd = 1.8
clk = np.where((t % 20e-9) < 10e-9, vdd, 0.0)
sae = np.where((t > 147e-9) & (t < 148.5e-9), vdd, 0.0)
cols = [clk, sae, np.full_like(t, vdd)]
for c in range(16):
    bit = (0x5555 >> c) & 1
    q = np.clip((t - 147.5e-9) / 0.2e-9, 0, 1) * vdd if bit else np.zeros_like(t)
    if c == 3:
        q = np.where((t > 126e-9) & (t < 130e-9), vdd, 0.0)
    cols.append(q)
np.savetxt("wake_waves.txt", np.column_stack(sum([[t, v] for v in cols], [])), fmt="%.5e")
meta = {"t_edge_k": 125e-9, "t_edge_k1": 145e-9, "expected": 0x5555,
        "columns": ["time", "clk", "sae", "vddp"] + [f"q{c}" for c in range(16)]}
with open("wake_meta.json", "w") as out:
    out.write(json.dumps(meta, indent=1) + "\n")
