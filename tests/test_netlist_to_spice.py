"""scripts/netlist_to_spice.py on a hand-written netlist (tests/cases/)."""
import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_to_spice as n2s  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture
def netlist():
    return json.loads((CASES / "small_netlist.json").read_text())


@pytest.fixture
def kit():
    return n2s.read_kit_ports(CASES / "kit_ports.spice")


def lines_of(text):
    return [l for l in text.splitlines() if l and not l.startswith("*")]


def test_kit_ports_join_continuation_lines(kit):
    assert kit["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_subckt_line_follows_given_port_order(netlist, kit):
    text = n2s.convert(netlist, kit, "toggle", ["Q", "QB", "CK", "D", "TIE"], "VDD", "VSS")
    assert lines_of(text)[0] == ".subckt toggle Q QB CK D_0 D_1 TIE VDD VSS"
    assert lines_of(text)[-1] == ".ends toggle"


def test_pins_in_kit_order_with_rails(netlist, kit):
    body = lines_of(n2s.convert(netlist, kit, "toggle"))
    assert "Xu_ff CK n7 VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1" in body
    assert "X_abc_1_inv Q VSS VSS VDD VDD QB sky130_fd_sc_hd__inv_1" in body
    assert "X_abc_1_buf QB VSS VSS VDD VDD n7 sky130_fd_sc_hd__buf_1" in body


def test_constant_port_tied_through_zero_volt_source(netlist, kit):
    body = lines_of(n2s.convert(netlist, kit, "toggle", supply="VPWR_A", ground="GND_A"))
    assert "V_TIE TIE GND_A 0" in body
    assert lines_of(n2s.convert(netlist, kit, "toggle"))[0].endswith(" VDD VSS")


def test_unknown_cell_type_is_an_error(netlist, kit):
    netlist["modules"]["toggle"]["cells"]["$abc$1$inv"]["type"] = "sky130_fd_sc_hd__inv_16"
    with pytest.raises(KeyError):
        n2s.convert(netlist, kit, "toggle")


def test_unconnected_kit_pin_is_an_error(netlist, kit):
    del netlist["modules"]["toggle"]["cells"]["\\u_ff"]["connections"]["CLK"]
    with pytest.raises(KeyError):
        n2s.convert(netlist, kit, "toggle")


def test_port_list_must_match_module(netlist, kit):
    with pytest.raises(ValueError):
        n2s.convert(netlist, kit, "toggle", ["Q", "QB", "CK"])


def test_command_line_writes_file(tmp_path):
    out = tmp_path / "toggle.spice"
    assert n2s.main([str(CASES / "small_netlist.json"), str(CASES / "kit_ports.spice"), str(out),
                     "--top", "toggle", "--ports", "CK Q QB D TIE"]) == 0
    text = out.read_text()
    assert ".subckt toggle CK Q QB D_0 D_1 TIE VDD VSS" in text
    assert text.count("\nX") == 3


@pytest.mark.skipif(not KIT.exists(), reason="kit SPICE not installed")
def test_real_kit_port_order(netlist):
    kit = n2s.read_kit_ports(KIT, {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"})
    assert kit["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    body = lines_of(n2s.convert(netlist, kit, "toggle"))
    assert "Xu_ff CK n7 VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1" in body
