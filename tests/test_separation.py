# ============================================================================
# test_separation.py: separation.py on small GDS cells written here
# ============================================================================
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import separation  # noqa: E402

# node: (implant, x1, y1, x2, y2) in um. The least non-exempt distance is
# I2 to I3, n+ to n+, 1.25 um; the exempt I1/I2 sit 0.5 um apart.
NODES = {
    1: ("n", 0.0, 0.0, 0.5, 0.5),
    2: ("n", 1.0, 0.0, 1.5, 0.5),
    3: ("n", 2.75, 0.0, 3.25, 0.5),
    4: ("p", 0.0, 2.0, 0.5, 2.5),
    5: ("p", 2.0, 2.0, 2.5, 2.5),
    6: ("p", 4.0, 2.0, 4.5, 2.5),
}


@pytest.fixture(autouse=True)
def no_signoff_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def write_cell(path, nodes=NODES, labels=(1, 2, 3, 4, 5, 6), bridge=None, floating=()):
    """A flat cell: one diffusion a node with a contact stack up to a labelled
    metal1 pad. bridge (x1, x2, y1, y2) adds diffusion under poly, which joins
    islands and keeps the nets apart. floating: labels on metal1 alone."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")

    def box(spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(kdb.DBox(x1, y1, x2, y2))

    def square(spec, x, y, half):
        box(spec, x - half, y - half, x + half, y + half)

    for k, (implant, x1, y1, x2, y2) in nodes.items():
        box(separation.DIFF, x1, y1, x2, y2)
        box(separation.NSDM if implant == "n" else separation.PSDM, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        for spec, half in ((separation.LICON, 0.085), (separation.LI1, 0.165),
                           (separation.MCON, 0.085), (separation.MET1, 0.2)):
            square(spec, x, y, half)
        if k in labels:
            cell.shapes(layout.layer(68, 5)).insert(kdb.DText(f"I{k}", kdb.DTrans(x, y)))
    if bridge:
        x1, x2, y1, y2 = bridge
        box(separation.DIFF, x1, y1, x2, y2)
        box(separation.POLY, x1, y1 - 0.2, x2, y2 + 0.2)
    for k in floating:
        box(separation.MET1, 10.0, 10.0 * k, 10.4, 10.0 * k + 0.4)
        cell.shapes(layout.layer(68, 5)).insert(kdb.DText(f"I{k}", kdb.DTrans(10.2, 10.0 * k + 0.2)))
    layout.write(str(path))
    return path


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def table(out):
    return {line.split()[0]: line.split() for line in out.splitlines() if line.startswith("I")}


def test_separate_cell(tmp_path, capsys):
    separation.main([str(write_cell(tmp_path / "clean.gds"))])
    out = capsys.readouterr().out
    assert figures(out) == {"merged_pairs": 0, "least_distance_um": pytest.approx(1.25, abs=1e-3)}
    rows = table(out)
    # pair exempt islands islands shared n+/n+ p+/p+ n+/p+
    assert rows["I1/I2"][1:] == ["yes", "1", "2", "no", "0.500", "-", "-"]
    assert rows["I2/I3"][5:8] == ["1.250", "-", "-"]
    assert rows["I1/I4"][5:8] == ["-", "-", "1.500"]
    assert rows["I5/I6"][5:8] == ["-", "1.500", "-"]
    assert len(rows) == 15


def test_merged_islands(tmp_path, capsys):
    # I2 and I3 on one island through a diffusion under poly between them
    separation.main([str(write_cell(tmp_path / "merged.gds", bridge=(1.5, 2.75, 0.1, 0.4)))])
    out = capsys.readouterr().out
    assert figures(out) == {"merged_pairs": 1, "least_distance_um": pytest.approx(1.25, abs=1e-3)}
    assert table(out)["I2/I3"][4] == "yes"
    assert "MERGED" in [line for line in out.splitlines() if line.startswith("I2/I3")][0]


def test_merged_exempt_pair_is_allowed(tmp_path, capsys):
    separation.main([str(write_cell(tmp_path / "exempt.gds", bridge=(0.5, 1.0, 0.1, 0.4)))])
    out = capsys.readouterr().out
    assert figures(out)["merged_pairs"] == 0
    assert table(out)["I1/I2"][4] == "yes"


@pytest.mark.parametrize("drains, agrees", [("I2 G I3", True), ("I1 G I3", False)])
def test_netlist_cross_check(tmp_path, capsys, drains, agrees):
    # the bridge's poly is one channel between I2 and I3
    gds = write_cell(tmp_path / "merged.gds", bridge=(1.5, 2.75, 0.1, 0.4))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell I1 I2 I3 I4 I5 I6\n"
                       f"X1 {drains} VSS\n+ sky130_fd_pr__nfet_01v8 w=0.3 l=1.25\n.ends\n")
    if agrees:
        separation.main([str(gds), "--netlist", str(netlist)])
        assert figures(capsys.readouterr().out)["merged_pairs"] == 1
    else:
        with pytest.raises(SystemExit):
            separation.main([str(gds), "--netlist", str(netlist)])
        assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing file", "missing label", "no diffusion"])
def test_failures_print_no_figure(tmp_path, capsys, case):
    path = tmp_path / "cell.gds"
    if case == "missing label":
        write_cell(path, labels=(1, 2, 3, 4, 5))
    elif case == "no diffusion":
        write_cell(path, nodes={k: v for k, v in NODES.items() if k != 6},
                   labels=(1, 2, 3, 4, 5), floating=(6,))
    with pytest.raises(SystemExit) as exit_info:
        separation.main([str(path)])
    assert exit_info.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
