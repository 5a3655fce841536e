"""wake_time.py on hand-made waveforms (tests/cases/wake_collapsed.txt, wake_partial.txt and
wake_meta.json, written by tests/cases/make_wake_case.py).

The case: edge k at 125 ns, read edge k+1 at 145 ns, SAE rises at 147 ns, READY crosses 50%
at 145.3 ns, and bit 3 (expected 0) glitches high from 126 to 130 ns while VDDP ramps. The
1-bits of 0x5555 cross 50% at 147.6 ns from the collapsed start and at 147.3 ns from the
partial one, so the wake times are 22.6 and 22.3 ns and the bench's figure is 22.6 ns."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wake_time  # noqa: E402

CASES = ROOT / "tests" / "cases"
META = CASES / "wake_meta.json"


def load(name="collapsed"):
    return wake_time.load_waves(META, CASES / f"wake_{name}.txt")


def test_wake_time_of_each_start():
    for name, level, expected in (("collapsed", 0.0, 22.6e-9), ("partial", 0.6, 22.3e-9)):
        t_wake, errors, ready = wake_time.judge(META, CASES / f"wake_{name}.txt", level, 1.8)
        assert errors == 0 and ready == 0, name
        assert t_wake == pytest.approx(expected, abs=0.05e-9), name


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


def test_a_start_that_left_its_level_is_not_judged():
    # the partial start's VDDP is 0.6 V at edge k, not 0 V
    t_wake, errors, _ = wake_time.judge(META, CASES / "wake_partial.txt", 0.0, 1.8)
    assert t_wake is None and errors == 1


def test_ready_high_at_the_sampling_edge_is_an_error():
    # ready_early.patch: READY rises right after edge k
    t, named, meta = load()
    early = np.clip((t - 125.2e-9) / 0.2e-9, 0, 1) * 1.8
    assert wake_time.ready_errors(t, named["ready"], 22.6e-9, meta, 1.8) == 0
    assert wake_time.ready_errors(t, early, 22.6e-9, meta, 1.8) == 1


def test_ready_after_q_valid_or_without_a_read_is_an_error():
    t, named, meta = load()
    late = np.clip((t - 148e-9) / 0.2e-9, 0, 1) * 1.8
    assert wake_time.ready_errors(t, late, 22.6e-9, meta, 1.8) == 1
    assert wake_time.ready_errors(t, named["ready"], None, meta, 1.8) == 1
    assert wake_time.ready_errors(t, np.zeros_like(t), 22.6e-9, meta, 1.8) == 1


def test_command_prints_figures(tmp_path):
    for name in ("wake_collapsed.txt", "wake_partial.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_time.py"), str(META), str(tmp_path)],
                         capture_output=True, text=True, env={"SIGNOFF_VDD": "1.8"})
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    for line in ("wake_errors = 0", "ready_errors = 0", "ready_errors_collapsed = 0", "ready_errors_partial = 0"):
        assert line in lines
    assert "t_wake_collapsed_ns = 22.6" in out.stdout
    assert "t_wake_partial_ns = 22.3" in out.stdout
    assert "t_wake_ns = 22.6" in out.stdout


def test_a_missing_run_fails(tmp_path):
    (tmp_path / "wake_collapsed.txt").write_text((CASES / "wake_collapsed.txt").read_text())
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_time.py"), str(META), str(tmp_path)],
                         capture_output=True, text=True, env={"SIGNOFF_VDD": "1.8"})
    assert out.returncode != 0
    assert "t_wake_ns" not in out.stdout


def test_an_ignored_initial_condition_fails(tmp_path):
    for name in ("wake_collapsed.txt", "wake_partial.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "run.log").write_text("Warning : IC on non-existent node - xtop.xctrl.xlwe.x, ignored\n")
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_time.py"), str(META), str(tmp_path)],
                         capture_output=True, text=True, env={"SIGNOFF_VDD": "1.8"})
    assert out.returncode != 0
    assert "t_wake_ns" not in out.stdout


def test_a_run_without_its_log_fails(tmp_path):
    for name in ("wake_collapsed.txt", "wake_partial.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_time.py"), str(META), str(tmp_path)],
                         capture_output=True, text=True, env={"SIGNOFF_VDD": "1.8"})
    assert out.returncode != 0
    assert "t_wake_ns" not in out.stdout
