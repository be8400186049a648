"""Tests of the zero-crossing phase measurement (qvco.phase) and the wake post script.

Inputs are the waveform files in tests/cases/, written by tests/cases/make_cases.py: sines of
known phase, swing and frequency, I and Q swapped, a late start, a lost and regained lock, and a
garbled file. Tolerances are tight enough to catch a factor of 2 in frequency or swing, a swapped
edge and a sign.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qvco import phase

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(name, **kw):
    w = phase.read_wrdata(CASES / name)
    t = w["time"]
    return phase.measure(t, w["v(ip)"] - w["v(in)"], w["v(qp)"] - w["v(qn)"], **kw)


def test_quadrature_minus_90():
    r = run("quad_m90.txt")
    assert r.freq_ghz == pytest.approx(3.143, abs=0.005)
    assert r.q_phase_deg == pytest.approx(-90.0, abs=0.3)
    assert r.swing_i_vppd == pytest.approx(1.0, abs=0.01)
    assert r.swing_q_vppd == pytest.approx(0.8, abs=0.01)
    assert r.t_locked == pytest.approx(0.0, abs=0.33e-9)


def test_minus_85_and_swings_in_the_other_order():
    r = run("quad_m85.txt")
    assert r.q_phase_deg == pytest.approx(-85.0, abs=0.3)
    assert r.swing_i_vppd == pytest.approx(0.7, abs=0.01)
    assert r.swing_q_vppd == pytest.approx(1.2, abs=0.01)


def test_swapped_reads_plus_90():
    r = run("quad_swapped.txt")
    assert r.q_phase_deg == pytest.approx(90.0, abs=0.3)
    assert r.t_locked is None


def test_tolerance_edge():
    # -85 is inside a 5.5-degree window and outside a 4.5-degree one
    assert run("quad_m85.txt", tol_deg=5.5).t_locked is not None
    assert run("quad_m85.txt", tol_deg=4.5).t_locked is None


def test_lock_instant_after_relock():
    r = run("quad_relock.txt")
    # phase is off from 8 to 12 ns; lock is the first full cycle after 12 ns (T = 318 ps)
    assert 12e-9 <= r.t_locked <= 12e-9 + 2 * 318e-12


def test_lock_waits_for_swing():
    r = run("quad_late_start.txt", min_swing=0.6)
    assert 5e-9 <= r.t_locked <= 5e-9 + 2 * 318e-12


@pytest.mark.parametrize("name", ["quad_i_small.txt", "quad_q_small.txt"])
def test_lock_needs_both_swings(name):
    assert run(name, min_swing=0.6).t_locked is None
    assert run(name, min_swing=0.4).t_locked is not None


def test_garbled_file_fails():
    with pytest.raises(phase.WaveformError):
        phase.read_wrdata(CASES / "garbled.txt")


def test_missing_file_fails():
    with pytest.raises(phase.WaveformError, match="not found"):
        phase.read_wrdata(CASES / "no_such_file.txt")


def test_too_short_record_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(phase.WaveformError):
        phase.measure(t, np.sin(2e10 * t), np.cos(2e10 * t))


def test_cli_garbled_exits_nonzero():
    p = subprocess.run([sys.executable, "-m", "qvco.phase", str(CASES / "garbled.txt")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2
    assert "error" in p.stderr


def test_cli_prints_figures():
    p = subprocess.run([sys.executable, "-m", "qvco.phase", str(CASES / "quad_m90.txt")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0
    out = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(out["q_phase_deg"]) == pytest.approx(-90.0, abs=0.3)
    assert float(out["freq_ghz"]) == pytest.approx(3.143, abs=0.005)


def wake_post(tmp_path, src):
    (tmp_path / "wave.txt").write_bytes(src.read_bytes())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "qvco.wake_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_wake_post_record(tmp_path):
    p = wake_post(tmp_path, CASES / "wake_record.txt")
    assert p.returncode == 0, p.stderr
    out = dict(line.split(" = ") for line in p.stdout.splitlines())
    # ENABLE at 2 ns; Q at -60 deg until 13 ns, then -90: locked 11 ns after ENABLE (within a cycle)
    assert 11.0 <= float(out["t_locked_ns"]) <= 11.0 + 0.33
    assert float(out["swing_i_vppd"]) == pytest.approx(0.9, abs=0.01)
    assert float(out["q_phase_deg"]) == pytest.approx(-90.0, abs=0.3)
    # the third cycle after CORE_EN still carries the seeds' -60 deg
    assert float(out["seed_phase_deg"]) == pytest.approx(-60.0, abs=0.5)
    # about half of the five cycles from lock run 1% fast
    assert float(out["freq_err_lock_pct"]) == pytest.approx(0.5, abs=0.1)
    # READY at 12 ns, 10 ns after ENABLE, while Q still reads -60 deg
    assert float(out["t_ready_ns"]) == pytest.approx(10.0, abs=0.02)
    assert float(out["q_phase_ready_deg"]) == pytest.approx(-60.0, abs=0.5)


def test_wake_post_ready_after_lock(tmp_path):
    p = wake_post(tmp_path, CASES / "wake_ready_late.txt")
    assert p.returncode == 0, p.stderr
    out = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(out["t_ready_ns"]) == pytest.approx(16.0, abs=0.02)
    assert float(out["q_phase_ready_deg"]) == pytest.approx(-90.0, abs=0.5)


def test_wake_post_needs_ready(tmp_path):
    lines = (CASES / "wake_record.txt").read_text().splitlines()
    cut = [" ".join(f for k, f in enumerate(line.split()) if k != 3) for line in lines]
    (tmp_path / "wave.txt").write_text("\n".join(cut) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "qvco.wake_post"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "v(ready)" in p.stderr


def test_wake_post_missing_record(tmp_path):
    p = subprocess.run([sys.executable, "-m", "qvco.wake_post"], cwd=ROOT,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "not found" in p.stderr


def test_wake_post_garbled_record(tmp_path):
    p = wake_post(tmp_path, CASES / "garbled.txt")
    assert p.returncode != 0


@pytest.mark.parametrize("psi", [0.0, 180.0, -60.0])
def test_second_harmonic_phase_and_amplitude(psi):
    f = 3.143e9
    t = np.arange(0, 10e-9, 5e-12)
    w = 2 * np.pi * f
    v = 0.7 * np.sin(w * t + 0.3)
    # |v| peaks where w t + 0.3 = pi/2: a 2f wave highest there has phase 0
    cs = 0.6 + 0.04 * np.cos(2 * (w * t + 0.3 - np.pi / 2) + np.radians(psi))
    a, b, p = phase.second_harmonic(t, v, cs)
    assert a == pytest.approx(0.7, rel=0.01)
    assert b == pytest.approx(0.04, rel=0.02)
    assert abs(((p - psi) + 180) % 360 - 180) < 1.0


def test_cli_never_locked_prints_no_lock_time():
    p = subprocess.run([sys.executable, "-m", "qvco.phase", str(CASES / "quad_swapped.txt")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0
    assert "t_locked_ns" not in p.stdout
    assert "never locked" in p.stderr
    out = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(out["q_phase_deg"]) == pytest.approx(90.0, abs=0.3)


def test_wake_post_unlocked_record(tmp_path):
    p = wake_post(tmp_path, CASES / "wake_unlocked.txt")
    assert p.returncode == 0, p.stderr
    assert "t_locked_ns" not in p.stdout
    assert "t_ready_ns" not in p.stdout
    assert "q_phase_ready_deg" not in p.stdout
    assert "FAULT" in p.stderr
    out = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(out["q_phase_deg"]) == pytest.approx(90.0, abs=0.3)
