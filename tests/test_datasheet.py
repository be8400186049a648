"""Tests of the datasheet generator (qvco.datasheet)."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from qvco import datasheet

ROOT = Path(__file__).parent.parent
F0 = 3.143e9
EXTRACTED = "* The cells of bench wake\n* qvco_cores, extracted by Magic\n.subckt qvco_cores\n.ends\n"
SCHEMATIC = "* The cells of bench wake\n* qvco_cores\n.subckt qvco_cores\n.ends\n"
DECK = "* run at tt\nXQ vdd 0 iref vtune qvco\nXCORES VDD VSS IP_T IN_T qvco_cores\n"


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def wake_record(phase_deg=-90.0):
    """ENABLE at 7 ns, CORE_EN at 30 ns, outputs of 0.6 V from 30 ns, Q at phase_deg from I."""
    t = np.arange(0, 130e-9, 10e-12)
    on = t >= 30e-9
    i = 0.3 * np.sin(2 * np.pi * F0 * t) * on
    q = 0.3 * np.sin(2 * np.pi * F0 * t + np.radians(phase_deg)) * on
    return {"time": t, "v(ena)": 1.2 * (t >= 7e-9), "v(core_en)": 1.2 * (t >= 30e-9),
            "v(ready)": 1.2 * (t >= 80e-9), "v(ip)": 0.6 + i, "v(in)": 0.6 - i,
            "v(qp)": 0.6 + q, "v(qn)": 0.6 - q}


def make_run(folder, values, cells=EXTRACTED, wave=True):
    """A signoff output folder: values.csv and the run folders that its points name."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row, where, value, unit, bench in values:
        lines.append(f"{row},{where},{value},{unit},schematic")
        run_dir = spec / bench / where.replace(" ", "_").replace("=", "_")
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "cells.spice").write_text(cells)
        (run_dir / "run.sp").write_text(DECK)
        (run_dir / "run.log").write_text("idd_ma = 10.0\n")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    if wave:
        write_wave(spec / "wake" / "tt" / "wave.txt", wake_record())
        (spec / "wake" / "tt" / "post.log").write_text("t_locked_ns = 26.0\nt_ready_ns = 73.0\n")
    return folder


VALUES = [
    ("function_typical", "tt", 26.0, "ns", "wake"),
    ("quadrature", "tt", -89.6, "deg", "wake"),
    ("quadrature", "slow_hot", -93.0, "deg", "wake"),
    ("quadrature", "fast_hot", -86.5, "deg", "wake"),
    ("quadrature", "slow_cold", -89.0, "deg", "wake"),
    ("pd_current", "tt", 0.03, "uA", "pd"),
    ("pd_current", "fast_hot", 1.14, "uA", "pd"),
    ("pd_current", "slow_cold", 0.0007, "uA", "pd"),
    ("pd_current", "slow_hot", 0.056, "uA", "pd"),
    ("swing_i", "tt", 1.33, "Vppd", "wake"),
    ("active_current", "tt", 10.0, "mA", "wake"),
] + [("quadrature_mismatch", f"tt sample {k}", -90 + 0.5 * (k - 5), "deg", "wake")
     for k in range(1, 11)]


def config():
    return datasheet.load_config(ROOT / "signoff" / "qvco.toml")


def row(name):
    return next(r for r in config().rows if r.name == name)


def generate(tmp_path, runs, *extra):
    doc = tmp_path / "doc"
    doc.mkdir(exist_ok=True)
    out = doc / "datasheet.md"
    code = datasheet.main([str(r) for r in runs] + ["--commit", "1234567", "--partial",
                          "--tunecurve", str(tmp_path / "none"), "--out", str(out), *extra])
    return code, out


def test_summary_in_both_orders(tmp_path):
    cfg = config()
    print("summarising quadrature with its worst corner first and last")
    for k, order in enumerate((VALUES, VALUES[::-1])):
        run = datasheet.load_run(make_run(tmp_path / f"r{k}", order, wave=False), "1234567",
                                 "extracted", cfg)
        s = datasheet.summarise(row("quadrature"), run, cfg)
        assert (s.least, s.typical, s.greatest) == ("-93", "-89.6", "-86.5")
        assert s.status == "met"


def test_missed_row_and_partial_corners(tmp_path):
    cfg = config()
    values = [("quadrature", "tt", -89.6, "deg", "wake"), ("quadrature", "slow_hot", -94.5, "deg", "wake")]
    run = datasheet.load_run(make_run(tmp_path / "r", values, wave=False), "1234567", "extracted", cfg)
    s = datasheet.summarise(row("quadrature"), run, cfg)
    print("status:", s.status)
    assert s.status == "missed (1 of 2), at tt, slow_hot only"
    assert datasheet.summarise(row("tuning_low"), run, cfg).status == "not measured"


def test_mismatch_typical_is_the_mean(tmp_path):
    cfg = config()
    run = datasheet.load_run(make_run(tmp_path / "r", VALUES, wave=False), "1234567", "extracted", cfg)
    s = datasheet.summarise(row("quadrature_mismatch"), run, cfg)
    assert s.typical == "-89.75 (mean)"
    assert (s.least, s.greatest) == ("-92", "-87.5")
    print("status:", s.status)
    assert s.status == "met at tt; missed at the fast corners, open (quadrature_yield)"


def test_miss_elsewhere_needs_its_pending_entry(tmp_path, monkeypatch):
    cfg = config()
    run = datasheet.load_run(make_run(tmp_path / "r", VALUES, wave=False), "1234567", "extracted", cfg)
    monkeypatch.setattr(datasheet, "MISSED_ELSEWHERE",
                        {"quadrature_mismatch": ("the fast corners", "no_such_entry")})
    with pytest.raises(datasheet.DatasheetError, match="no_such_entry"):
        datasheet.summarise(row("quadrature_mismatch"), run, cfg)


def test_whole_page(tmp_path):
    run = make_run(tmp_path / "run", VALUES)
    code, out = generate(tmp_path, [run])
    assert code == 0
    text = out.read_text()
    print(text[:400])
    assert text.splitlines()[0] == "# stopstart_qvco datasheet"
    assert "not measured" in text and "1234567" in text
    for name in ("datasheet_wake.png", "datasheet_pd.png", "datasheet_quadrature.png"):
        assert (out.parent / name).stat().st_size < 60 * 1024
    assert "11.99 mW" not in text and "12 mW" in text


def test_missing_folder_fails(tmp_path, capsys):
    code, _ = generate(tmp_path, [tmp_path / "nothing"])
    assert code == 2
    assert "values not found" in capsys.readouterr().err


def test_garbled_values_fail(tmp_path, capsys):
    run = make_run(tmp_path / "run", VALUES)
    csv = run / "spec" / "values.csv"
    csv.write_text(csv.read_text().replace("-89.6", "-89.6x"))
    code, _ = generate(tmp_path, [run])
    assert code == 2
    assert "not a number" in capsys.readouterr().err


def test_garbled_wave_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", VALUES)
    shutil.copy(ROOT / "tests" / "cases" / "garbled.txt", run / "spec" / "wake" / "tt" / "wave.txt")
    code, _ = generate(tmp_path, [run])
    assert code == 2
    assert "error" in capsys.readouterr().err


def test_schematic_folder_with_extracted_core_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", VALUES)
    code, _ = generate(tmp_path, [run], "--schematic", str(run))
    assert code == 2
    assert "--schematic" in capsys.readouterr().err


def test_extracted_folder_needs_the_extracted_core(tmp_path, capsys):
    run = make_run(tmp_path / "run", VALUES, cells=SCHEMATIC)
    code, _ = generate(tmp_path, [run])
    assert code == 2
    assert "extracted core" in capsys.readouterr().err


def test_report_disagreement_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", VALUES)
    (run / "report.json").write_text(
        '{"name": "qvco", "checks": {"spec": {"items": [{"name": "quadrature", "status": "fail", "text": ""}]}}}')
    code, _ = generate(tmp_path, [run])
    assert code == 2
    assert "report.json says fail" in capsys.readouterr().err


def test_strict_run_needs_the_tuning_curves(tmp_path, capsys):
    run = make_run(tmp_path / "run", VALUES)
    code = datasheet.main([str(run), "--commit", "1234567", "--tunecurve", str(tmp_path / "none"),
                           "--out", str(tmp_path / "doc" / "datasheet.md")])
    assert code == 2
    assert "make tunecurve" in capsys.readouterr().err


def test_tuning_curve_of_a_known_ramp(tmp_path):
    """f = 2.9 GHz + 0.45 GHz/V (VT - 0.1): the curve reads it back within 2 MHz, Q at -90."""
    cfg = config()
    t = np.arange(0, 340e-9, 5e-12)
    vt = np.interp(t, [0, 80e-9, 280e-9, 340e-9], [0.1, 0.1, 1.1, 1.1])
    f = 2.9e9 + 0.45e9 * (vt - 0.1)
    theta = 2 * np.pi * np.cumsum(f) * 5e-12
    i, q = 0.3 * np.sin(theta), 0.3 * np.sin(theta - np.pi / 2)
    run_dir = tmp_path / "spec" / "tunecurve" / "tt"
    run_dir.mkdir(parents=True)
    write_wave(run_dir / "wave.txt", {"time": t, "v(vtune)": vt, "v(xq.xcores.xi_vt)": vt,
                                      "v(xq.xcores.xq_vt)": vt, "v(ip)": 0.6 + i, "v(in)": 0.6 - i,
                                      "v(qp)": 0.6 + q, "v(qn)": 0.6 - q})
    (run_dir / "run.log").write_text("f_lo_ghz = 2.9\nf_hi_ghz = 3.35\nvt_lo_v = 0.1\nvt_hi_v = 1.1\n")
    curves = datasheet.tuning_curves(tmp_path, cfg)
    assert [c.corner for c in curves] == ["tt"]
    c = curves[0]
    print(f"curve from {c.freq_ghz.min():.4f} to {c.freq_ghz.max():.4f} GHz")
    assert np.max(np.abs(c.freq_ghz - (2.9 + 0.45 * (c.vt - 0.1)))) < 0.002
    assert np.max(np.abs(c.phase_deg + 90)) < 0.5
