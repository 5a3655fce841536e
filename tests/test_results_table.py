"""results_table.py on a hand-made run (tests/cases/results: a configuration including a
limits file, report.json, spec/values.csv and a pending list)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results"


def test_table_rows(monkeypatch):
    monkeypatch.chdir(CASE)       # included paths are relative to the project's root
    lines = results_table.table("case.toml", ".").splitlines()
    assert lines[0] == "| row | limit | worst | corner | state |"
    body = {line.split(" | ")[0].strip("| "): line for line in lines[2:]}
    assert list(body) == ["t_access", "margin", "pairs", "offset_mean", "slack"]   # included rows first
    assert body["t_access"] == "| t_access | <= 6 ns | 1.42 ns | ss | met (schematic) |"
    assert "| margin | >= 60 mV | 41 mV | sf | pending: the replica trips late at sf |" == body["margin"]
    assert body["pairs"] == "| pairs | >= 9 pairs (stretch) | 9 pairs |  | stretch, met on the schematic |"
    assert ">= -10 and <= 10 mV (mean of 50 samples)" in body["offset_mean"]
    # a command bench of the project's own: its source, not signoff's netlist label
    assert body["slack"] == "| slack | >= 0 ns | 0.58 ns | tt | met (stock flow, routed gates) |"


def test_limit_text_without_a_limit():
    assert results_table.limit_text({"unit": "mV", "statistic": "sigma", "samples": 50, "stretch": True}) == \
        "no limit (sigma of 50 samples) (stretch)"


def test_a_figure_from_extracted_cells_says_so():
    passed = {"status": "pass"}
    assert results_table.state_of({"name": "r"}, passed, {}, "x", netlist="configured") == "met (extracted)"
    assert results_table.state_of({"name": "r"}, passed, {}, "x", netlist="schematic") == "met (schematic)"
