"""Post script of the wake bench: lock time, settled phase and swing from the deck's waveforms.

Reads $SIGNOFF_DIR/wave.txt (written by benches/wake.sp with wrdata) and prints, as
``name = number``:

* t_locked_ns: from ENABLE (its rising crossing of VDD/2) to the first rising zero crossing of
  differential I after which every cycle to the end of the record has Q lagging I by
  90 +- 5 degrees and both differential swings at the switch gates at least 0.6 Vppd (the
  specification's swing limit), from the buffer outputs (phase) and switch gates (swing);
* q_phase_deg: phase of differential Q against differential I at the buffer outputs, settled
  (mean over the last 20 cycles);
* swing_i_vppd, swing_q_vppd: differential peak-to-peak at the mixer switch gates, settled;
* freq_ghz: the settled frequency.

A missing or garbled record exits non-zero after saying why. A record that never locks prints
the other figures and no t_locked_ns, and says so.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from qvco.phase import WaveformError, measure, read_wrdata, rising_crossings

SWING_LIMIT_VPPD = 0.6   # the specification's swing row, at the switch gates
TOL_DEG = 5.0            # the specification's quadrature window at ready


def main() -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        w = read_wrdata(run_dir / "wave.txt")
        need = ["v(ena)", "v(ip)", "v(in)", "v(qp)", "v(qn)",
                "v(xlip.sg)", "v(xlin.sg)", "v(xlqp.sg)", "v(xlqn.sg)"]
        missing = [n for n in need if n not in w]
        if missing:
            raise WaveformError(f"vectors {missing} not in the record")
        t = w["time"]
        ena = w["v(ena)"]
        vhalf = 0.5 * float(np.max(ena))
        t_en = rising_crossings(t, ena - vhalf)
        if len(t_en) != 1:
            raise WaveformError(f"ENABLE rises {len(t_en)} times in the record; 1 expected")
        i_out = w["v(ip)"] - w["v(in)"]
        q_out = w["v(qp)"] - w["v(qn)"]
        i_sg = w["v(xlip.sg)"] - w["v(xlin.sg)"]
        q_sg = w["v(xlqp.sg)"] - w["v(xlqn.sg)"]
        # phase from the buffer outputs, swing from the switch gates
        ph = measure(t, i_out, q_out, tol_deg=TOL_DEG)
        sw = measure(t, i_sg, q_sg, tol_deg=360.0)
        locked = lock_time(t, i_out, q_out, i_sg, q_sg)
    except WaveformError as exc:
        print(f"wake_post: error: {exc}", file=sys.stderr)
        return 2
    print(f"freq_ghz = {ph.freq_ghz:.5f}")
    print(f"q_phase_deg = {ph.q_phase_deg:.3f}")
    print(f"swing_i_vppd = {sw.swing_i_vppd:.4f}")
    print(f"swing_q_vppd = {sw.swing_q_vppd:.4f}")
    if locked is None:
        # a measured outcome, not a failed measurement: t_locked_ns stays unprinted, so the rows
        # that need it read "not measured" and fail
        print("wake_post: never locked within the record: t_locked_ns not printed", file=sys.stderr)
        return 0
    print(f"t_locked_ns = {(locked - t_en[0]) * 1e9:.3f}")
    return 0


def lock_time(t, i_out, q_out, i_sg, q_sg) -> float | None:
    """First I crossing after which phase (outputs) and swing (switch gates) hold to the end."""
    from qvco.phase import cycles
    c_out = cycles(t, i_out, q_out)
    c_sg = cycles(t, i_sg, q_sg)
    if not c_out or not c_sg:
        return None
    sg_t = np.array([c.t for c in c_sg])
    t_lock = None
    for c in reversed(c_out):
        k = int(np.argmin(np.abs(sg_t - c.t)))
        s = c_sg[k]
        ok = (abs(c.phase_deg + 90.0) <= TOL_DEG and s.swing_i >= SWING_LIMIT_VPPD
              and s.swing_q >= SWING_LIMIT_VPPD)
        if not ok:
            break
        t_lock = c.t
    return t_lock


if __name__ == "__main__":
    sys.exit(main())
