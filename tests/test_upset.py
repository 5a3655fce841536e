"""scripts/upset.py on small hand-made waveforms (tests/cases/upset_*.dat).

The files are wrdata-shaped: time, vdd = 1.8 V, then six nodes a cell, samples
every 0.25 ns, strike at 1 ns, run to 5 ns (a 4 ns window after the strike).
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import upset  # noqa: E402

CASES = ROOT / "tests" / "cases"


def results(name):
    names, data = upset.load(CASES / name)
    return upset.evaluate(names, data, 1e-9)


def test_strike_cases():
    res = results("upset_strike.dat")
    # I1 out until 1.5 ns, back at the next sample
    assert res[("a", 1, "1")] == (pytest.approx(0.75), True)
    # I2 stuck high to the end: the whole window, not recovered
    assert res[("a", 1, "2")] == (pytest.approx(4.0), False)
    # a node that stays within 10% of its rail has no excursion at all
    assert res[("b", 0, "3")] == (pytest.approx(0.0), True)
    # the last excursion of any node counts (I4 just out at 2 ns)
    assert res[("b", 0, "4")] == (pytest.approx(1.25), True)


def test_strike_figure(capsys):
    upset.main(["strike", "--data", str(CASES / "upset_strike.dat")])
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if "=" in line]
    assert figures == ["t_recover_ns = 4.0000"]
    assert sum(line.startswith("case ") for line in out) == 4


def test_dnu_figure(capsys):
    upset.main(["dnu", "--data", str(CASES / "upset_dnu.dat")])
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if "=" in line] == ["pairs_recovered = 1"]
    # stored 1: both pairs recover under both shapes; stored 0: I1/I4 takes
    # 2.25 ns under shape a, while I1/I2's 2.0 ns under shape b still counts
    assert "  count stored 1: 2 of 2 (I1/I2 I1/I4)" in out
    assert "  count stored 0: 1 of 2 (I1/I2)" in out


def test_out_of_band_before_strike():
    t = np.linspace(0, 3e-9, 13)
    v = np.zeros((6, t.size))
    v[0] = 1.8
    highs = [True] + [False] * 5
    assert upset.recovery_ns(t, v, highs, 1.8, 1e-9) == (0.0, True)
    v[1, 1] = 1.0                       # I2 wrong before the strike: the case is void
    assert upset.recovery_ns(t, v, highs, 1.8, 1e-9) == (pytest.approx(2.0), False)


def test_missing_node_is_an_error(tmp_path):
    p = tmp_path / "bad.dat"
    p.write_text("time vdd a1_1_1 a1_1_2\n0 1.8 1.8 0\n1e-9 1.8 1.8 0\n")
    names, data = upset.load(p)
    with pytest.raises(ValueError):
        upset.evaluate(names, data, 1e-9)


def test_committed_upset_decks_are_the_generators(tmp_path):
    import gen_upset_decks
    (tmp_path / "benches").mkdir()
    gen_upset_decks.main(tmp_path)
    root = Path(__file__).resolve().parents[1]
    for name in ("strike.sp", "dnu.sp", "strike_skew.sp"):
        assert (tmp_path / "benches" / name).read_text() == (root / "benches" / name).read_text(), name
