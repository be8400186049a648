"""Tests of the model's arithmetic (qvco.model)"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qvco import model

ROOT = Path(__file__).parent.parent


def tank_impedance(f, l_diff, c_diff, g):
    w = 2 * np.pi * f
    return 1.0 / (g + 1j * w * c_diff + 1.0 / (1j * w * l_diff))


def write_record(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---- tank ----

def test_resonance_of_a_known_tank():
    f = np.linspace(2.6e9, 4.0e9, 401)
    t = model.resonance(f, tank_impedance(f, 3e-9, 0.75e-12, -2.5e-3))
    assert t.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 0.75e-12)), rel=1e-4)
    assert t.g == pytest.approx(-2.5e-3, rel=1e-3)
    assert t.c == pytest.approx(0.75e-12, rel=2e-3)


def test_resonance_needs_one_crossing():
    f = np.linspace(4.0e9, 5.0e9, 101)
    with pytest.raises(model.ModelError):
        model.resonance(f, tank_impedance(f, 3e-9, 0.75e-12, 1e-3))


def test_growth_constant():
    # net 10/2 - 1/0.5 = 3 mS: tau = 2 pF / 3 mS
    assert model.growth_constant(1e-12, 10e-3, 500.0) == pytest.approx(2e-12 / 3e-3, rel=1e-9)


def test_growth_constant_refuses_a_core_that_does_not_start():
    with pytest.raises(model.ModelError):
        model.growth_constant(1e-12, 3e-3, 500.0)


def test_growth_time():
    assert model.growth_time(0.5e-9, 0.01, 0.01 * math.e ** 3) == pytest.approx(1.5e-9, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.growth_time(0.5e-9, 0.0, 0.3)


def test_trip_amplitude_is_half_the_peak_to_peak_through_the_buffer():
    assert model.trip_amplitude(0.44, 0.8) == pytest.approx(0.275, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.trip_amplitude(0.44, 0.0)


# ---- blanking and wake ----

def test_blanking_of_a_constant_current():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where(t < 10e-9, -50e-6, 1e-6)     # the reset's current before it opens is not charge
    # 100 fF to 0.5 V at 1 uA: 50 ns after the reset opens
    assert model.blanking_time(t, i, 10e-9, 100e-15, 0.5) == pytest.approx(60e-9, rel=1e-3)


def test_blanking_past_the_record_keeps_the_last_current():
    t = np.linspace(0, 40e-9, 401)
    i = np.full_like(t, 2e-6)
    # 1 pF to 0.6 V at 2 uA: 300 ns after a reset at 5 ns
    assert model.blanking_time(t, i, 5e-9, 1e-12, 0.6) == pytest.approx(305e-9, rel=1e-6)


def test_blanking_of_a_ramping_current():
    t = np.linspace(0, 100e-9, 10001)
    i = 1e-6 * t / 100e-9
    # the charge 5 t^2 reaches 10 fF x 0.2 V = 2 fC at 20 ns
    assert model.blanking_time(t, i, 0.0, 10e-15, 0.2) == pytest.approx(20e-9, rel=1e-3)


def test_blanking_rejects_a_reset_outside_the_record():
    t = np.linspace(0, 40e-9, 41)
    with pytest.raises(model.ModelError):
        model.blanking_time(t, np.ones_like(t), 50e-9, 1e-13, 0.5)


def test_wake_time_blanking_sets_it():
    w = model.wake_time(0.3e-9, 1.5e-9, 2.0e-9, 44e-9, 23e-9, 0.5e-9)
    assert w.growth_path == pytest.approx(3.8e-9)
    assert w.blanking_path == pytest.approx(21.5e-9)
    assert w.total == pytest.approx(21.5e-9)
    assert w.blanking_sets


def test_wake_time_growth_sets_it():
    w = model.wake_time(0.3e-9, 1.5e-9, 2.0e-9, 44e-9, 48e-9, 0.5e-9)
    assert w.blanking_path == pytest.approx(-3.5e-9)
    assert w.total == pytest.approx(3.8e-9)
    assert not w.blanking_sets


# ---- quadrature ----

def test_offset_frequency():
    # 3 fF on a 1.5 pF node: df / f = 3 / 3000
    assert model.offset_frequency(3.2e9, 3e-15, 1.5e-12) == pytest.approx(3.2e6, rel=1e-9)


@pytest.mark.parametrize("d0", [0.0, 1.5, -2.0])
def test_lock_range_recovers_a_known_one(d0):
    df_l, df = 10e6, 3e6
    s0 = math.sin(math.radians(2 * d0))
    d_plus = math.degrees(math.asin(s0 + df / df_l)) / 2
    d_minus = math.degrees(math.asin(s0 - df / df_l)) / 2
    assert model.lock_range(df, d_plus, d_minus) == pytest.approx(df_l, rel=1e-9)
    assert model.lock_range(df, d_minus, d_plus) == pytest.approx(df_l, rel=1e-9)


def test_lock_range_refuses_unlocked_phases():
    with pytest.raises(model.ModelError):
        model.lock_range(3e6, 50.0, -50.0)


def test_quadrature_error_and_sigma():
    assert model.quadrature_error_deg(5e6, 10e6) == pytest.approx(15.0, rel=1e-9)
    assert model.quadrature_error_deg(-5e6, 10e6) == pytest.approx(-15.0, rel=1e-9)
    assert model.quadrature_sigma_deg(1e6, 10e6) == pytest.approx(math.degrees(0.05), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.quadrature_error_deg(11e6, 10e6)


def test_lock_phase_of_a_known_record(tmp_path):
    f, d = 3.2e9, -99.0
    t = np.arange(0, 40e-9, 2e-12)
    amp = 0.8
    i = amp * np.sin(2 * np.pi * f * t)
    q = amp * np.sin(2 * np.pi * f * t + np.radians(d))
    path = tmp_path / "lock_3f"
    write_record(path, ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"],
                 [t, 0.6 + i / 2, 0.6 - i / 2, 0.6 + q / 2, 0.6 - q / 2])
    phase, freq, a = model.lock_phase(path)
    assert phase == pytest.approx(d, abs=0.1)
    assert freq == pytest.approx(f, rel=1e-4)
    assert a == pytest.approx(amp, rel=1e-3)


# ---- noise ----

def test_leeson_known_value():
    got = model.leeson_dbc(1e6, 1e9, 10.0, 1e-3, 1.0, 290.0)
    assert got == pytest.approx(-136.984, abs=0.01)


def test_leeson_follows_the_noise_factor_and_power():
    base = model.leeson_dbc(1e6, 3e9, 8.0, 0.5e-3, 3.0, 300.0)
    assert base == pytest.approx(-117.576, abs=0.01)
    assert model.leeson_dbc(1e6, 3e9, 8.0, 1.0e-3, 3.0, 300.0) == pytest.approx(base - 3.0103,
                                                                                abs=1e-3)
    assert model.leeson_dbc(1e6, 3e9, 16.0, 0.5e-3, 3.0, 300.0) == pytest.approx(base - 6.02,
                                                                                 abs=0.01)


def test_loaded_q_and_signal_power():
    # 600 ohm across 0.75 pF at 3.2 GHz; 0.8 V peak into 600 ohm
    assert model.loaded_q(3.2e9, 0.75e-12, 600.0) == pytest.approx(9.0478, rel=1e-4)
    assert model.signal_power(0.8, 600.0) == pytest.approx(0.5333e-3, rel=1e-3)


def test_noise_factor_of_the_loss_alone_is_one():
    rp, temp = 600.0, 300.0
    s_i = 4 * 1.380649e-23 * temp / rp
    assert model.noise_factor(s_i, rp, temp) == pytest.approx(1.0, rel=1e-9)
    assert model.noise_factor(2 * s_i, rp, temp) == pytest.approx(2.0, rel=1e-9)


# ---- inputs ----

def test_read_record_pairs_complex_columns(tmp_path):
    path = tmp_path / "tank_on"
    f = np.array([1e9, 2e9, 3e9])
    write_record(path, ["frequency", "z", "z", "gain"], [f, [1, 2, 3], [-1, 0, 1], [5, 6, 7]])
    rec = model.read_record(path)
    assert np.allclose(rec["z"], [1 - 1j, 2, 3 + 1j])
    assert np.allclose(rec["gain"], [5, 6, 7])


def test_read_record_fails_on_garbled_and_missing(tmp_path):
    path = tmp_path / "bad"
    path.write_text("frequency z z\n1e9 1.0 2.0\n2e9 1.0 xx\n3e9 1 2\n")
    with pytest.raises(model.ModelError):
        model.read_record(path)
    path.write_text("frequency z z\n1e9 1.0 2.0\n2e9 1.0\n3e9 1 2\n")
    with pytest.raises(model.ModelError):
        model.read_record(path)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "absent")


def test_set_params_replaces_by_name_and_fails_on_an_unknown_one():
    lines = [".param flo=3.3g a_seed=0.03 tau=0.5n", ".param ramp=0"]
    out = model.set_params(lines, {"tau": 7.5e-10, "ramp": 1})
    assert out == [".param flo=3.3g a_seed=0.03 tau=7.5e-10", ".param ramp=1"]
    with pytest.raises(model.ModelError):
        model.set_params(lines, {"t0": 1e-9})


def test_mismatch_header():
    header = (".lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerRES.lib res_typ\n"
              ".lib /k/cornerDIO.lib dio_tt\n.option seed=1 rshunt=1e12\n")
    out = model.mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in out
    assert "cornerRES.lib res_typ_mismatch" in out
    assert "cornerDIO.lib dio_tt\n" in out
    assert ".option seed=7 rshunt=1e12" in out
    assert model.mismatch_header(out, 7) == out


def test_errors_spare_only_the_named_measures():
    log = ("t_ce = 3e-08\nError: measure  t_trip  when(WHEN) : out of interval\n"
           "Error: measure  t_ce  when(WHEN) : out of interval\n")
    assert len(model.ngspice_errors(log)) == 2
    assert model.ngspice_errors(log, ("t_trip",)) == [
        "Error: measure  t_ce  when(WHEN) : out of interval"]
    assert model.ngspice_errors("Error: no such vector v(x)\n", ("t_trip",))


def test_expand_keeps_the_top_level_and_drops_the_cells():
    text = "\n".join(model.expand(ROOT / "benches" / "model_core.sp")).lower()
    assert ".subckt qvco vdd" in text
    assert ".subckt mixer_quad" in text
    assert ".subckt qvco_det" not in text
    assert ".include" not in text


def test_the_command_fails_without_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "qvco.model"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "SIGNOFF_DIR" in proc.stderr
