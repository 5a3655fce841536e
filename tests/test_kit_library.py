"""scripts/kit_library.py on the kit's own standard-cell SPICE."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import kit_library  # noqa: E402

BUF = "sky130_fd_sc_hd__buf_4"
AND = "sky130_fd_sc_hd__and2_1"


def test_each_missing_cell_comes_whole_from_the_kit():
    text = kit_library.subcircuits([BUF, AND], "* no cells here\n")
    assert text.count(".subckt") == 2
    assert text.lower().count(".ends") == 2
    assert f".subckt {BUF} " in text and f".subckt {AND} " in text


def test_a_cell_the_netlist_holds_is_not_added():
    held = f".subckt {BUF} A VGND VNB VPB VPWR X\n.ends\n"
    text = kit_library.subcircuits([BUF, AND], held)
    assert BUF not in text and f".subckt {AND} " in text
    assert kit_library.subcircuits([BUF], held) == ""


def test_a_cell_the_kit_lacks_fails():
    with pytest.raises(LookupError, match="sky130_fd_sc_hd__nokit_1"):
        kit_library.subcircuits(["sky130_fd_sc_hd__nokit_1"], "")
