"""Settled phase, drift and lock range of the coupled cores, from the cores bench.

The deck writes two records into $SIGNOFF_DIR: ``wave_0`` (the cores as drawn) and
``wave_<dcq>`` (core Q's tank nodes each loaded with dcq more). Core Q's free-running
frequency is then lower by df = f dcq / (2 C_node), with C_node = 1 / ((2 pi f)^2 L_half) the
capacitance of one tank node. For mutual second-harmonic pulling the static phase error d obeys
sin(2 d) = df / df_L, which gives the lock range df_L.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from qvco.phase import WaveformError, cycles, measure, read_wrdata

NAMES = ("v(ip)", "v(in)", "v(qp)", "v(qn)")


def load(path: Path):
    w = read_wrdata(path)
    missing = [n for n in NAMES if n not in w]
    if missing:
        raise WaveformError(f"{path}: vectors {missing} not in the record")
    t = w["time"]
    return t, w["v(ip)"] - w["v(in)"], w["v(qp)"] - w["v(qn)"]


def window_phase(t, i, q, t_from: float, t_to: float) -> float:
    """Mean phase of Q against I over the cycles that start inside [t_from, t_to)."""
    sel = [c.phase_deg for c in cycles(t, i, q) if t_from <= c.t < t_to]
    if len(sel) < 5:
        raise WaveformError(f"only {len(sel)} cycles between {t_from:.3g} and {t_to:.3g} s")
    return float(np.mean(sel))


def lock_range_hz(f_hz: float, dcq_f: float, l_half_h: float, d_deg: float) -> float:
    """df_L from a known offset dcq on both nodes of one core and the static phase error d."""
    c_node = 1.0 / ((2 * math.pi * f_hz) ** 2 * l_half_h)
    df = f_hz * dcq_f / (2.0 * c_node)
    s = math.sin(math.radians(2.0 * abs(d_deg)))
    if s <= 0.0 or abs(d_deg) >= 45.0:
        return 0.0
    return df / s


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dcq", type=float, required=True, help="offset on each of core Q's nodes, F")
    ap.add_argument("--dcq-name", required=True, help="the offset as the deck wrote it (3f)")
    ap.add_argument("--l-half", type=float, default=1.5e-9, help="half-inductor, H")
    ap.add_argument("--t-en", type=float, default=5e-9, help="CORE_EN edge, s")
    args = ap.parse_args(argv)
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        t, i, q = load(run_dir / "wave_0")
        r = measure(t, i, q, tol_deg=5.0)
        t_end = float(t[-1])
        late = window_phase(t, i, q, t_end - 10e-9, t_end)
        early = window_phase(t, i, q, t_end - 40e-9, t_end - 30e-9)
        t2, i2, q2 = load(run_dir / f"wave_{args.dcq_name}")
        r2 = measure(t2, i2, q2, tol_deg=45.0)
    except WaveformError as exc:
        print(f"cores_post: error: {exc}", file=sys.stderr)
        return 2
    d = r2.q_phase_deg - r.q_phase_deg
    df_l = lock_range_hz(r.freq_ghz * 1e9, args.dcq, args.l_half, d)
    print(f"freq_ghz = {r.freq_ghz:.5f}")
    print(f"q_phase_deg = {r.q_phase_deg:.3f}")
    print(f"drift_deg = {late - early:.3f}")
    print(f"swing_vppd = {min(r.swing_i_vppd, r.swing_q_vppd):.4f}")
    print(f"offset_phase_deg = {r2.q_phase_deg:.3f}")
    print(f"lock_range_mhz = {df_l / 1e6:.3f}")
    if r.t_locked is None:
        print("cores_post: never within 5 deg of -90: t_locked_ns not printed", file=sys.stderr)
    else:
        print(f"t_locked_ns = {(r.t_locked - args.t_en) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
