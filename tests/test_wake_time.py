"""wake_time.py on a hand-made waveform (tests/cases/wake_waves.txt, wake_meta.json,
written by tests/cases/make_wake_case.py).

The case: edge k at 125 ns, read edge k+1 at 145 ns, SAE rises at 147 ns, the 1-bits of
0x5555 rise through VDD/2 at 147.6 ns, and bit 3 (expected 0) glitches high from 126 to
130 ns while VDDP ramps. The wake time is 147.6 - 125 = 22.6 ns."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wake_time  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load():
    return wake_time.load_waves(CASES / "wake_meta.json", CASES / "wake_waves.txt")


def test_wake_time_of_the_case():
    t, named, meta = load()
    qs = [named[f"q{c}"] for c in range(16)]
    t_wake, errors = wake_time.wake_figures(t, named["clk"], named["sae"], qs, meta, 1.8)
    assert errors == 0
    assert t_wake == pytest.approx(22.6e-9, abs=0.05e-9)


def test_a_wrong_bit_gives_no_wake_time():
    t, named, meta = load()
    qs = [named[f"q{c}"] for c in range(16)]
    qs[0] = np.zeros_like(t)          # bit 0 of 0x5555 should read 1
    t_wake, errors = wake_time.wake_figures(t, named["clk"], named["sae"], qs, meta, 1.8)
    assert t_wake is None and errors == 1


def test_no_sense_enable_after_the_read_edge_is_no_read():
    t, named, meta = load()
    qs = [named[f"q{c}"] for c in range(16)]
    t_wake, errors = wake_time.wake_figures(t, named["clk"], np.zeros_like(t), qs, meta, 1.8)
    assert t_wake is None and errors == 16


def test_command_prints_figures(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_time.py"), str(CASES / "wake_meta.json"),
                          str(CASES / "wake_waves.txt")], capture_output=True, text=True, env={"SIGNOFF_VDD": "1.8"})
    assert out.returncode == 0, out.stderr
    assert "wake_errors = 0" in out.stdout
    assert "t_wake_ns = 22.6" in out.stdout


def test_pre_sleep_check_samples_q():
    t, named, meta = load()
    qs = [named[f"q{c}"] for c in range(16)]
    # at 148.9 ns the case's Q holds 0x5555
    assert wake_time.pre_sleep_errors(t, qs, {"pre_sleep_checks": [[148.9e-9, 0x5555]]}, 1.8) == 0
    assert wake_time.pre_sleep_errors(t, qs, {"pre_sleep_checks": [[148.9e-9, 0xAAAA]]}, 1.8) == 16
