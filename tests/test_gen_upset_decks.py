# ==============================================================================
# test_gen_upset_decks.py: skewed-cell decks of gen_upset_decks.py
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_upset_decks as gen  # noqa: E402

SKEW_DECKS = ("skew_write.sp", "skew_disturb.sp")
ALTER = re.compile(r"let dv = @m\.([\w.]+)\.msky130_fd_pr__(\w+)_01v8\[delvto\]([+-])[\d.]+\*[\d.e-]+/sqrt\(([\d.]+)\*([\d.]+)\)")


def stronger(lines: list[str]) -> dict[str, bool]:
    """Device path -> True when its threshold moves toward a stronger device."""
    out = {}
    for line in lines:
        m = ALTER.match(line)
        if m:
            device, kind, negative = m[1], m[2], m[3] == "-"
            out[device] = negative if kind == "nfet" else not negative
    return out


def test_committed_skew_decks_are_the_generators(tmp_path):
    (tmp_path / "benches").mkdir()
    gen.main(tmp_path)
    for name in SKEW_DECKS:
        assert (tmp_path / "benches" / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_sizes_come_from_the_schematic():
    assert gen.SIZES["p3"] == ("pfet", 2.0, 0.2)
    assert gen.SIZES["n4"] == ("nfet", 0.42, 1.2)
    assert gen.SIZES["n10"] == ("nfet", 0.55, 0.25)
    assert gen.sigma_mv("n1") == pytest.approx(3.356 / (0.42 * 1.2) ** 0.5)


def test_wordline_load_comes_from_column_stub(tmp_path):
    assert gen.C_WL_CELL == "7.10f"
    stub = tmp_path / "column_stub.spice"
    stub.write_text(".param c_bl_cell=2.87f c_wl_cell=6.5f\n")
    assert gen.stub_load("c_wl_cell", stub) == "6.5f"
    assert gen.stub_load("c_bl_cell", stub) == "2.87f"
    stub.write_text(".param c_bl_cell=2.87f\n")
    with pytest.raises(ValueError, match="c_wl_cell"):
        gen.stub_load("c_wl_cell", stub)


def test_skew_adds_to_the_corner_and_uses_each_devices_size():
    lines = gen.role_skew("xc", 1, gen.WRITE_SKEW)
    sizes = {m[1]: (float(m[4]), float(m[5])) for m in map(ALTER.match, lines) if m}
    for device, (kind, w, l) in gen.SIZES.items():
        assert sizes[f"xc.x{device}"] == (w, l)
    for let, alter in zip(lines[::2], lines[1::2]):
        path = let.split()[3].split("[")[0]
        assert alter == f"alter {path}[delvto] = $&dv"


def test_skewed_cells_are_the_roles_cell():
    for deck in (gen.write_deck(), gen.disturb_deck()):
        cells = [line.split()[-1] for line in deck.splitlines() if line.startswith("X") and "_c" in line.split()[0]]
        assert cells.count("sccs_cell_roles") == 2 and cells.count("sccs_cell") == 30


def test_strike_skew_keeps_its_directions():
    cases = [("a", 1, (1,))]
    moves = stronger(gen.skew(cases, 4))
    assert len(moves) == 12
    assert not any(moves[f"xa1_1.xp{k}"] for k in range(1, 7))
    assert all(moves[f"xa1_1.xn{k}"] for k in range(1, 7))


@pytest.mark.parametrize("roles", [gen.WRITE_SKEW, gen.DISTURB_SKEW])
def test_role_skew_moves_all_eighteen_devices_by_role(roles):
    moves = stronger(gen.role_skew("xc", 1, roles))
    assert len(moves) == 18
    for k in range(1, 7):
        one = k % 2 == 1
        assert moves[f"xc.xp{k}"] == roles[("pullup", one)]
        assert moves[f"xc.xn{k}"] == roles[("pulldown", one)]
        assert moves[f"xc.xn{k + 6}"] == roles[("access", one)]


@pytest.mark.parametrize("roles", [gen.WRITE_SKEW, gen.DISTURB_SKEW])
def test_stored_zero_is_the_mirror_of_stored_one(roles):
    # swapping I1/I2, I3/I4, I5/I6 (and BL/BLN) maps stored 1 onto stored 0
    one = stronger(gen.role_skew("xc", 1, roles))
    zero = stronger(gen.role_skew("xc", 0, roles))
    mate = {k: k + 1 if k % 2 else k - 1 for k in range(1, 7)}
    for k in range(1, 7):
        assert zero[f"xc.xp{k}"] == one[f"xc.xp{mate[k]}"]
        assert zero[f"xc.xn{k}"] == one[f"xc.xn{mate[k]}"]
        assert zero[f"xc.xn{k + 6}"] == one[f"xc.xn{mate[k] + 6}"]


def test_write_weakens_every_access_device():
    assert not any(v for (role, _), v in gen.WRITE_SKEW.items() if role == "access")


def test_disturb_lifts_the_zero_nodes_harder():
    assert gen.DISTURB_SKEW[("access", False)]
    assert not gen.DISTURB_SKEW[("pulldown", False)]
    assert not gen.DISTURB_SKEW[("pullup", True)]


@pytest.mark.parametrize("deck", [gen.write_deck, gen.disturb_deck])
def test_sources_feed_only_supplies_and_driver_inputs(deck):
    for line in deck().splitlines():
        if line.startswith("V"):
            node = line.split()[1]
            assert node in ("vdd", "vddp") or node.endswith("_in"), line


def test_each_deck_skews_only_cell_zero_of_its_columns():
    for deck, columns in ((gen.write_deck(), ("xto0", "xto1")),
                          (gen.disturb_deck(), ("xhold0", "xhold1"))):
        devices = set(stronger(deck.splitlines()))
        assert {d.rsplit(".", 1)[0] for d in devices} == {f"{c}_c0" for c in columns}
        assert len(devices) == 36


def test_disturb_holds_the_precharge_on_and_opens_the_row_2ns():
    deck = gen.disturb_deck()
    assert "Vpre_b pre_b_in 0 {vdd}" in deck     # inverter input high: PRE_B low
    assert "Vwden wden_in 0 {vdd}" in deck
    rise, fall = re.search(r"Vwl wl_in 0 pwl\(0 \{vdd\} ([\d.]+)n \{vdd\} [\d.]+n 0 ([\d.]+)n 0", deck).groups()
    assert float(fall) - float(rise) == pytest.approx(2.0)
