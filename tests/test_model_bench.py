"""model_bench.py's helpers on hand-made inputs, and its parameters against the model's."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402


def test_crossing_interpolates_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert model_bench.crossing(times, values, 0.5, -1.0) == pytest.approx(0.5)
    assert model_bench.crossing(times, values, 0.5, -1.0, rising=False) == pytest.approx(2.5)


def test_crossing_that_never_happens_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.crossing([0.0, 1.0], [0.0, 0.2], 0.5, -1.0)


def write_waves(path, columns):
    rows = zip(*columns)
    path.write_text("".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows))


def test_waves_are_read_by_column(tmp_path):
    write_waves(tmp_path / "case.txt", [[0.0, 1.0, 2.0], [0.0, 0.5, 1.0], [1.0, 1.0, 0.0]])
    columns = [list(column) for column in model_bench.read_waves(tmp_path / "case.txt")]
    assert columns == [[0.0, 1.0, 2.0], [0.0, 0.5, 1.0], [1.0, 1.0, 0.0]]


def test_ragged_waves_fail(tmp_path):
    (tmp_path / "case.txt").write_text("0 1 0 2\n1 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_waves(tmp_path / "case.txt")


def test_wordline_is_moved_to_one_nanosecond(tmp_path, monkeypatch):
    # CLK rises through 0.9 V at 65 ns; the wordline ramps 0 -> 1.8 V over 65.5-66.5 ns
    times = [60e-9 + k * 5e-12 for k in range(2001)]
    write_waves(tmp_path / "path_waves.txt", [
        times,
        [1.8 if t >= 65e-9 else 0.0 for t in times],
        [min(max((t - 65.5e-9) / 1e-9, 0.0), 1.0) * 1.8 for t in times],
        [0.0 for t in times],
    ])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # the 10% point is 0.6 ns after the clock, SAE 1.0 ns after it
    model_bench.write_wordline(0.6, 1.0)
    text = (tmp_path / "wordline.spice").read_text()
    points = re.findall(r"([0-9.]+)n ([0-9.]+)", text)
    assert points[0] == ("1", "0.1800")
    last_time, last_value = points[-1]
    assert float(last_time) == pytest.approx(1.4, abs=1e-3)
    assert float(last_value) == pytest.approx(0.9, abs=0.02)


def test_deck_text_puts_the_corner_first(tmp_path, monkeypatch):
    deck = tmp_path / "block.sp"
    deck.write_text("* title\n.include ../spice/column.spice\nV1 a 0 {vdd}\n.end\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = model_bench.deck_text(deck, "/run/header.spice", {"c_bl": "60f"}).splitlines()
    assert lines[:5] == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                         ".include kit_cells.spice", ".param c_bl=60f"]
    assert f".include {model_bench.ROOT}/spice/column.spice" in lines


def test_seeded_header_needs_one_seed_line(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    header.write_text(".param vdd=1.8\n.option seed=1 \n")
    assert ".option seed=7" in Path(model_bench.seeded_header(7)).read_text()
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.seeded_header(7)


def test_every_block_parameter_is_a_model_parameter_and_echoed():
    model = (ROOT / "model/sccs_sram16x16.sv").read_text()
    bench = (ROOT / "benches/model_read_tb.sv").read_text()
    script = (ROOT / "scripts/model_bench.py").read_text()
    declared = set(re.findall(r"parameter real (\w+)\s*=", model))
    echoed = set(re.findall(r'\$display\("used (\w+) %g", dut\.(\w+)\)', bench))
    assert all(name == field for name, field in echoed)
    set_by_bench = set(re.findall(r'^\s+"([A-Z_]+)": ', script, re.M))
    assert set_by_bench <= declared
    assert set_by_bench <= {name for name, _ in echoed}
