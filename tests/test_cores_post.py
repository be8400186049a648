"""Tests of the cores bench's post script (qvco.cores_post): lock range, phase and drift."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from qvco.cores_post import lock_range_hz

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_lock_range_known_answer():
    # C_node = 1 / ((2 pi 3.143 GHz)^2 1.5 nH) = 1.7096 pF; df = f 3 fF / (2 C_node) = 2.758 MHz;
    # d = 10 deg: df_L = df / sin(20 deg) = 8.063 MHz
    assert lock_range_hz(3.143e9, 3e-15, 1.5e-9, 10.0) == pytest.approx(8.063e6, rel=0.002)
    assert lock_range_hz(3.143e9, 3e-15, 1.5e-9, -10.0) == pytest.approx(8.063e6, rel=0.002)
    # a smaller error means a wider lock range
    assert lock_range_hz(3.143e9, 3e-15, 1.5e-9, 5.0) > lock_range_hz(3.143e9, 3e-15, 1.5e-9, 10.0)


def test_lock_range_lost_reads_zero():
    assert lock_range_hz(3.143e9, 3e-15, 1.5e-9, 50.0) == 0.0


def post(tmp_path, nominal, offset):
    shutil.copy(CASES / nominal, tmp_path / "wave_0")
    if offset is not None:
        shutil.copy(CASES / offset, tmp_path / "wave_3f")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "qvco.cores_post", "--dcq", "3e-15",
                           "--dcq-name", "3f", "--t-en", "0"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_cli_lock_range_and_phase(tmp_path):
    p = post(tmp_path, "cores_m90.txt", "cores_m100.txt")
    assert p.returncode == 0, p.stderr
    out = {k: float(v) for k, v in (line.split(" = ") for line in p.stdout.splitlines())}
    assert out["q_phase_deg"] == pytest.approx(-90.0, abs=0.3)
    assert out["offset_phase_deg"] == pytest.approx(-100.0, abs=0.3)
    assert out["lock_range_mhz"] == pytest.approx(8.06, rel=0.03)
    assert out["drift_deg"] == pytest.approx(0.0, abs=0.1)


def test_cli_drift(tmp_path):
    # -90 to -100 deg over 45 ns: the window from 35 to 45 ns against the one from 5 to 15 ns
    p = post(tmp_path, "cores_drift.txt", "cores_m100.txt")
    assert p.returncode == 0, p.stderr
    out = {k: float(v) for k, v in (line.split(" = ") for line in p.stdout.splitlines())}
    assert out["drift_deg"] == pytest.approx(-10.0 * 30.0 / 45.0, abs=0.2)


def test_cli_missing_offset_record_fails(tmp_path):
    p = post(tmp_path, "cores_m90.txt", None)
    assert p.returncode != 0
    assert "not found" in p.stderr


def test_cli_garbled_record_fails(tmp_path):
    p = post(tmp_path, "garbled.txt", "cores_m100.txt")
    assert p.returncode != 0
