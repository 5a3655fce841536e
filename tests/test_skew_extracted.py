# ==============================================================================
# test_skew_extracted.py: role finder of skew_extracted.py
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import skew_extracted as skew  # noqa: E402

CASE = (ROOT / "tests/cases/sccs_cell_extracted.spice").read_text()


def roles_of(text):
    lines, _ = skew.subcircuit(text)
    return {lines[at].split()[0]: role for at, role in skew.find_roles(lines).items()}


def test_every_device_gets_its_role():
    roles = roles_of(CASE)
    assert sorted(roles.values()) == sorted(skew.ROLES)
    assert roles["X14"] == "XP1"      # source on I1
    assert roles["X2"] == "XP2"       # drain on I2
    assert roles["X4"] == "XN7"       # access of I1
    assert roles["X15"] == "XN10"     # access of I4
    assert roles["X10"] == "XN1"      # pull-down of I1, drain and source swapped
    assert roles["X13"] == "XN6"


def test_roles_netlist_keeps_every_other_line():
    text = skew.roles_netlist(CASE)
    lines = text.splitlines()
    assert lines[0].startswith("* sccs_cell_roles: generated from the extracted sccs_cell")
    assert lines[1] == ".subckt sccs_cell_roles BL BLN WL VDD VSS I1 I2 I3 I4 I5 I6"
    assert lines[-1] == ".ends sccs_cell_roles"
    assert "XN7 I1 WL BL VSS sky130_fd_pr__nfet_01v8" in text
    assert "XN2 I2 I1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26 w=0.42 l=1.2" in text
    for kept in ("Cw0 BL BLN 9.2e-17", "Cw4 VSS WL 2.2e-15", "Rfloat0 a_10_20# 0 1e15"):
        assert kept in lines
    assert len(lines) == 2 + 18 + 6 + 1
    assert "precharge" not in text


def test_missing_device_fails():
    text = CASE.replace("X11 VSS I6 I5 VSS", "* X11 VSS I6 I5 VSS")
    with pytest.raises(skew.BenchError, match="no device is XN5"):
        roles_of(text)


def test_doubled_device_fails():
    text = CASE.replace("Cw0 BL BLN", "X18 I3 WL BL VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.25\nCw0 BL BLN")
    with pytest.raises(skew.BenchError, match="XN9 found 2 times"):
        roles_of(text)


def test_swapped_node_fails():
    # the pull-down of I4 drawn onto I3: two XN3 and no XN4
    text = CASE.replace("X3 I4 I3 VSS VSS", "X3 I3 I4 VSS VSS")
    with pytest.raises(skew.BenchError, match="XN3 found 2 times.*no device is XN4"):
        roles_of(text)


def test_device_between_two_storage_nodes_fails():
    text = CASE.replace("X17 I4 I5 VDD VDD", "X17 I4 I5 I6 VDD")
    with pytest.raises(skew.BenchError, match="X17: pfet .* 2 storage nodes"):
        roles_of(text)


def test_other_ports_fail():
    text = CASE.replace("sccs_cell BL BLN WL", "sccs_cell BLN BL WL")
    with pytest.raises(skew.BenchError, match="ports"):
        roles_of(text)


def test_failed_measure_is_a_missing_figure_not_an_ngspice_error():
    deck = ".meas tran tto0 trig v(wl) val=0.9 rise=1 targ v(a) val=0.9 fall=1\n.meas tran cells param='1'\n"
    log = ("Error: measure  tto0  trig(TARG) : out of interval\n"
           "Undefined parameter [tto0]\n"
           "tto0                =   failed\n"
           "cells               =  1.00000e+00\n")
    assert skew.errors(log) == []
    with pytest.raises(skew.BenchError, match="tto0 found nothing; measured: cells = 1"):
        skew.measures(deck, log)


def test_simulator_error_voids_the_run():
    log = "Error: no such vector v(xto0_c0_i9)\nTimestep too small\n"
    assert len(skew.errors(log)) == 2
