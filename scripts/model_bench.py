#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py: the model's parameters from block runs, checked on transistors
# -----------------------------------------------------------------------------
"""Command bench `model` of signoff/sram.toml.

At the corner signoff sets, runs the block decks of benches/model/ on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, builds the model's parameters from their figures, runs the model in
Icarus (benches/model_read_tb.sv) and the transistor read (benches/read.sp), and prints:
read_error_pct, the model's and the transistors' read access, and the model's sense margin.
Exits non-zero when any run fails or a figure is missing.

Usage (from the project's root, as signoff runs it): model_bench.py [--samples N]
"""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

import kit_library
import wake_time

ROOT = Path.cwd()
KIT_CELLS = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__and2_1")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
SPLIT_REF_MV = 100.0
SPLIT_WIDE_MV = 400.0


class BenchError(RuntimeError):
    pass


# ---- decks ------------------------------------------------------------------

def deck_text(source, header, params):
    """The deck's title, then the corner's header, the cells and the parameters."""
    lines = Path(source).read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include ../", f".include {ROOT}/")
    parameters = "".join(f".param {name}={value}\n" for name, value in params.items())
    return f"{lines[0]}\n.include {header}\n.include {os.environ['SIGNOFF_NETLIST']}\n.include kit_cells.spice\n{parameters}{body}\n"


def run_deck(name, source, params=None, header=None):
    """Run one deck in $SIGNOFF_DIR and return its printed figures."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text(source, header or os.environ["SIGNOFF_HEADER"], params or {}))
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if code != 0 or re.search(r"\berror\b", text, re.I):
        raise BenchError(f"ngspice failed on {deck} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


def seeded_header(seed):
    """A copy of the corner's header with another mismatch seed."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise BenchError("the header holds no single .option seed line")
    path = workdir / f"header_seed{seed}.spice"
    path.write_text(text)
    return str(path)


def crossing(times, values, level, start, rising=True):
    """First time after start at which values cross level in the given direction."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    for t in wake_time.crossings(times, values, level):
        # the first sample at or past the crossing tells its direction
        if t > start and (values[np.searchsorted(times, t)] >= level) == rising:
            return t
    raise BenchError(f"no crossing of {level:.3f} V after {start:.3g} s in path_waves.txt")


def read_waves(path):
    """Columns of an ngspice wrdata file: time, then each vector (its own time column dropped)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} holds no whole rows of time and value pairs: {error}") from None
    if data.size == 0 or data.shape[1] % 2:
        raise BenchError(f"{path} holds no whole rows of time and value pairs")
    return [data[:, 0], *data[:, 1::2].T]


def write_wordline(t_wl_start_ns, t_sae_ns):
    """wordline.spice: the path block's read wordline from its 10% point to SAE, at 1 ns."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    times, clock, wordline, _ = read_waves(workdir / "path_waves.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_clock = crossing(times, clock, vdd / 2, 64e-9)
    t_start = t_clock + t_wl_start_ns * 1e-9
    t_end = t_clock + t_sae_ns * 1e-9
    points = ["0 0", f"1n {0.1 * vdd:.4f}"]
    samples = t_start + (t_end - t_start) * np.arange(1, 41) / 40
    for t, v in zip(samples, np.interp(samples, times, wordline)):
        points.append(f"{1e9 * (t - t_start) + 1:.5f}n {v:.4f}")
    (workdir / "wordline.spice").write_text("Vwl wl 0 pwl(" + " ".join(points) + ")\n")


# ---- block runs -------------------------------------------------------------

def block_parameters(samples):
    blocks = ROOT / "benches/model"
    column = run_deck("bitline", blocks / "bitline.sp")
    c_bl_ff = need(column, "c_bl_ff", "bitline")
    c_wl_ff = need(column, "c_wl_ff", "bitline")

    path = run_deck("path", blocks / "path.sp", {"c_bl": f"{c_bl_ff}f", "c_wl": f"{c_wl_ff}f"})
    t_wl_start = need(path, "t_clk_wl_start_ns", "path")
    t_sae = need(path, "t_clk_sae_ns", "path")
    write_wordline(t_wl_start, t_sae)
    cell = run_deck("cell", blocks / "cell.sp", {"t_window": f"{t_sae - t_wl_start}n"})
    write = run_deck("write", blocks / "write.sp")
    header = run_deck("header", blocks / "header.sp")

    sense = {}
    for split_mv in (SPLIT_REF_MV, SPLIT_WIDE_MV):
        figures = run_deck(f"sa_{split_mv:.0f}mv", blocks / "sa.sp",
                           {"c_bl": f"{c_bl_ff}f", "split": f"{split_mv / 1000}"})
        sense[split_mv] = need(figures, "t_sa_ns", "sa")

    mean_mv = need(run_deck("offset_nominal", blocks / "offset.sp", {"c_bl": f"{c_bl_ff}f", "mm": 0}),
                   "offset_mv", "offset")
    offsets = []
    for seed in range(1, samples + 1):
        figures = run_deck(f"offset_seed{seed}", blocks / "offset.sp", {"c_bl": f"{c_bl_ff}f", "mm": 1},
                           header=seeded_header(seed))
        offsets.append(need(figures, "offset_mv", "offset"))

    i_pd_ua = (256 * need(cell, "i_cell_leak_pa", "cell") + need(header, "i_off_pa", "header")
               + need(header, "i_seq_pa", "header")) * 1e-6
    return {
        "VDD_V": float(os.environ["SIGNOFF_VDD"]),
        "T_CLK_WL_START_NS": t_wl_start,
        "T_CLK_SAE_NS": t_sae,
        "T_CLK_WL_WRITE_NS": need(path, "t_clk_wl_write_ns", "path"),
        "I_CELL_UA": need(cell, "i_cell_ua", "cell"),
        "C_BL_FF": c_bl_ff,
        "T_SA_REF_NS": sense[SPLIT_REF_MV],
        "TAU_SA_NS": (sense[SPLIT_REF_MV] - sense[SPLIT_WIDE_MV]) / math.log(SPLIT_WIDE_MV / SPLIT_REF_MV),
        "SPLIT_REF_MV": SPLIT_REF_MV,
        "OFFSET_MEAN_MV": mean_mv,
        "OFFSET_SIGMA_MV": statistics.stdev(offsets),
        "T_CELL_WRITE_NS": need(write, "t_cell_write_ns", "write"),
        "T_VDDP_NS": need(header, "t_vddp_ns", "header"),
        "I_PD_UA": i_pd_ua,
    }


# ---- model and transistors ---------------------------------------------------

def run_model(params):
    workdir = Path(os.environ["SIGNOFF_DIR"])
    corner = workdir / "model_corner.sv"
    corner.write_text("module model_corner;\n" + "".join(
        f"  defparam model_read_tb.dut.{name} = {value!r};\n" for name, value in params.items()) + "endmodule\n")
    binary = workdir / "model_read.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/model_read_tb.sv"),
                    str(ROOT / "model/sccs_sram16x16.sv"), str(ROOT / "rtl/wake_seq.sv"), str(corner)],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    (workdir / "model_read.log").write_text(text)
    used = {m.group(1): float(m.group(2)) for m in re.finditer(r"^used (\w+) (\S+)$", text, re.M)}
    for name, value in params.items():
        if name not in used or not math.isclose(used[name], value, rel_tol=1e-4, abs_tol=1e-9):
            raise BenchError(f"the model ran with {name} = {used.get(name)}, not {value}")
    figures = {m.group(1): float(m.group(2)) for line in text.splitlines() if (m := FIGURE.match(line))}
    if need(figures, "model_failures", "model_read_tb") != 0:
        raise BenchError("the model's read returned the wrong word (model_read.log)")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=12, help="mismatch samples of the offset")
    args = parser.parse_args()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "kit_cells.spice").write_text(kit_library.subcircuits(KIT_CELLS, Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    params = block_parameters(args.samples)
    for name, value in params.items():
        print(f"model_{name.lower()} = {value:.6g}")
    model = run_model(params)
    transistors = run_deck("read", ROOT / "benches/read.sp")

    t_model = need(model, "t_access_ns", "model")
    t_transistors = need(transistors, "t_access_ns", "read")
    print(f"t_access_model_ns = {t_model:.4f}")
    print(f"t_access_transistors_ns = {t_transistors:.4f}")
    print(f"read_error_pct = {abs(t_model - t_transistors) / t_transistors * 100:.3f}")
    print(f"split_model_mv = {need(model, 'split_mv', 'model'):.2f}")
    print(f"split_transistors_mv = {need(transistors, 'split_mv', 'read'):.2f}")
    print(f"sense_margin_mv = {need(model, 'margin_mv', 'model'):.2f}")
    print(f"t_write_model_ns = {need(model, 't_write_ns', 'model'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError, LookupError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
