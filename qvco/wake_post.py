"""Lock time, phase, swing, seed phase and frequency error of the wake bench.

Reads $SIGNOFF_DIR/wave.txt, written by benches/wake.sp, and prints ``name = number``:

* t_locked_ns: ENABLE to the first rising zero crossing of differential I after which every cycle
  to the end of the record has Q lagging I by 90 +- 5 degrees at the buffer outputs and both
  swings at the switch gates at least 0.6 Vppd;
* q_phase_deg, freq_ghz: settled phase and frequency (mean over the last 20 cycles);
* swing_i_vppd, swing_q_vppd: settled differential swings at the switch gates;
* seed_phase_deg: phase of Q against I over the third cycle after the CORE_EN edge, where the
  seeds alone have set it;
* freq_err_lock_pct: the frequency over the five cycles from the lock instant, off the settled
  frequency, in percent (magnitude);
* t_ready_ns: ENABLE to the rising edge of the sequencer's READY;
* q_phase_ready_deg: phase of Q against I over the first cycle of I that starts at or after READY.

A missing or garbled record exits non-zero. A record that never locks prints the other figures
and no t_locked_ns or freq_err_lock_pct, and says so; a READY that never rises, or a FAULT, leaves
out t_ready_ns and q_phase_ready_deg.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from qvco.phase import WaveformError, cycles, measure, read_wrdata, rising_crossings

SWING_LIMIT_VPPD = 0.6
TOL_DEG = 5.0
SEED_CYCLE = 2          # cycles after the CORE_EN edge: the third one is read
LOCK_FREQ_CYCLES = 5

NEED = ["v(ena)", "v(core_en)", "v(ready)", "v(fault)", "v(ip)", "v(in)", "v(qp)", "v(qn)",
        "v(xli.sgp)", "v(xli.sgn)", "v(xlq.sgp)", "v(xlq.sgn)"]


def one_edge(t, v, name: str) -> float:
    edges = rising_crossings(t, v - 0.5 * float(np.max(v)))
    if len(edges) != 1:
        raise WaveformError(f"{name} rises {len(edges)} times in the record; 1 expected")
    return float(edges[0])


def lock_time(c_out, c_sg) -> float | None:
    """First I crossing after which phase (outputs) and swing (switch gates) hold to the end."""
    if not c_out or not c_sg:
        return None
    sg_t = np.array([c.t for c in c_sg])
    t_lock = None
    for c in reversed(c_out):
        s = c_sg[int(np.argmin(np.abs(sg_t - c.t)))]
        ok = (abs(c.phase_deg + 90.0) <= TOL_DEG and s.swing_i >= SWING_LIMIT_VPPD
              and s.swing_q >= SWING_LIMIT_VPPD)
        if not ok:
            break
        t_lock = c.t
    return t_lock


def first_rise(t, v, level: float) -> float | None:
    """First rising crossing of ``level``, or None when v never crosses it going up."""
    edges = rising_crossings(t, v - level)
    return float(edges[0]) if len(edges) else None


def phase_at(c_out, t_from: float) -> float:
    """Phase of the first cycle of I that starts at or after ``t_from``."""
    after = [c for c in c_out if c.t >= t_from]
    if not after:
        raise WaveformError("no full cycle of I after READY")
    return after[0].phase_deg


def seed_phase(c_out, t_core_en: float) -> float:
    after = [c for c in c_out if c.t > t_core_en]
    if len(after) <= SEED_CYCLE:
        raise WaveformError(f"only {len(after)} cycles after CORE_EN")
    return after[SEED_CYCLE].phase_deg


def lock_frequency_error(c_out, t_lock: float, f_settled_ghz: float) -> float:
    from_lock = [c for c in c_out if c.t >= t_lock][:LOCK_FREQ_CYCLES]
    if len(from_lock) < LOCK_FREQ_CYCLES:
        raise WaveformError(f"only {len(from_lock)} cycles after lock")
    f_lock = 1.0 / np.mean([c.period for c in from_lock]) / 1e9
    return 100.0 * abs(f_lock - f_settled_ghz) / f_settled_ghz


def main() -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        w = read_wrdata(run_dir / "wave.txt")
        missing = [n for n in NEED if n not in w]
        if missing:
            raise WaveformError(f"vectors {missing} not in the record")
        t = w["time"]
        t_en = one_edge(t, w["v(ena)"], "ENABLE")
        t_ce = one_edge(t, w["v(core_en)"], "CORE_EN")
        i_out = w["v(ip)"] - w["v(in)"]
        q_out = w["v(qp)"] - w["v(qn)"]
        i_sg = w["v(xli.sgp)"] - w["v(xli.sgn)"]
        q_sg = w["v(xlq.sgp)"] - w["v(xlq.sgn)"]

        # phase from the buffer outputs, swing from the switch gates
        ph = measure(t, i_out, q_out, tol_deg=TOL_DEG)
        sw = measure(t, i_sg, q_sg, tol_deg=360.0)
        c_out = cycles(t, i_out, q_out)
        seed = seed_phase(c_out, t_ce)
        locked = lock_time(c_out, cycles(t, i_sg, q_sg))
        f_err = None if locked is None else lock_frequency_error(c_out, locked, ph.freq_ghz)
        vdd_half = 0.5 * float(np.max(w["v(ena)"]))
        t_ready = first_rise(t, w["v(ready)"], vdd_half)
        t_fault = first_rise(t, w["v(fault)"], vdd_half)
        ph_ready = None if t_ready is None else phase_at(c_out, t_ready)
    except WaveformError as exc:
        print(f"wake_post: error: {exc}", file=sys.stderr)
        return 2
    print(f"freq_ghz = {ph.freq_ghz:.5f}")
    print(f"q_phase_deg = {ph.q_phase_deg:.3f}")
    print(f"swing_i_vppd = {sw.swing_i_vppd:.4f}")
    print(f"swing_q_vppd = {sw.swing_q_vppd:.4f}")
    print(f"seed_phase_deg = {seed:.2f}")
    if t_fault is not None:
        print(f"wake_post: FAULT rose at {t_fault * 1e9:.2f} ns", file=sys.stderr)
    if t_ready is None or t_fault is not None:
        print("wake_post: READY never rose within the record: t_ready_ns not printed",
              file=sys.stderr)
    else:
        print(f"t_ready_ns = {(t_ready - t_en) * 1e9:.3f}")
        print(f"q_phase_ready_deg = {ph_ready:.3f}")
    if locked is None:
        # a measured outcome: the rows that need these figures read "not measured" and fail
        print("wake_post: never locked within the record: t_locked_ns not printed", file=sys.stderr)
        return 0
    print(f"t_locked_ns = {(locked - t_en) * 1e9:.3f}")
    print(f"freq_err_lock_pct = {f_err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
