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
    # the file holds only I1/I2 and I1/I4, so I3/I4 and I5/I6 count as lost
    assert [line for line in out if "=" in line] == ["pairs_recovered = 1", "exempt_lost = 2"]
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


def write_dnu(path, lost):
    """Every pair, both values, shape a; the cases in lost (value, tag) keep
    their first struck node on the wrong rail from the strike to the end."""
    from itertools import combinations
    from gen_upset_decks import high
    t = np.arange(0, 5.01e-9, 0.25e-9)
    names, columns = ["time", "vdd"], [t, np.full(t.size, 1.8)]
    for value in (1, 0):
        for pair in combinations(range(1, 7), 2):
            tag = "".join(map(str, pair))
            for k in range(1, 7):
                v = np.full(t.size, 1.8 if high(value, k) else 0.0)
                if (value, tag) in lost and k == pair[0]:
                    v[t >= 1e-9] = 1.8 - v[0]
                names.append(f"a{value}_{tag}_{k}")
                columns.append(v)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.stack(columns, axis=1), fmt="%.6e")
    return path


@pytest.mark.parametrize("value", [1, 0])
def test_exempt_pair_lost_for_one_value(tmp_path, capsys, value):
    # I3/I4 lost for one stored value only, and a non-exempt pair lost for the other
    other = 1 - value
    path = write_dnu(tmp_path / "dnu.dat", {(value, "34"), (other, "15")})
    upset.main(["dnu", "--data", str(path)])
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if "=" in line] == ["pairs_recovered = 14", "exempt_lost = 1"]
    assert f"exempt pair I3/I4: lost for stored {value}" in out
    assert "exempt pair I1/I2: recovered for both values" in out


def test_no_exempt_pair_lost(tmp_path, capsys):
    upset.main(["dnu", "--data", str(write_dnu(tmp_path / "dnu.dat", {(1, "13"), (0, "24")}))])
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if "=" in line] == ["pairs_recovered = 14", "exempt_lost = 0"]
