"""Zero-crossing phase measurement of the quadrature LO outputs.

Reads the waveforms that a deck wrote with ngspice's ``wrdata`` (``set wr_singlescale`` and
``set wr_vecnames``: a header line of vector names, then one row per time point, time first) and
measures, cycle by cycle, from the differential signals I = IP - IN and Q = QP - QN:

* the frequency, from successive rising zero crossings of I;
* the phase of Q against I, phi = -360 (t_Q - t_I) / T, wrapped to (-180, 180]: -90 deg when
  I leads Q by a quarter period;
* the differential peak-to-peak swing of I and of Q over each cycle;
* the lock instant: the first I crossing after which every cycle to the end of the record has
  |phi + 90| <= tolerance and both swings at least ``min_swing``.

Crossing instants are found by linear interpolation between samples.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """The waveform file is missing, garbled or does not hold what the measurement needs."""


def read_wrdata(path: str | Path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file with a vector-name header and one shared time column."""
    p = Path(path)
    if not p.is_file():
        raise WaveformError(f"waveform file not found: {p}")
    lines = p.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"waveform file is empty: {p}")
    names = lines[0].split()
    if len(names) < 2:
        raise WaveformError(f"{p}: header has no vector names: {lines[0]!r}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{p}:{n}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as exc:
            raise WaveformError(f"{p}:{n}: not a number: {exc}") from None
    if len(rows) < 3:
        raise WaveformError(f"{p}: fewer than 3 data rows")
    data = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{p}: non-finite value in the data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{p}: time column is not strictly increasing")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def rising_crossings(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Instants where v crosses zero going up, by linear interpolation."""
    k = np.nonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


@dataclass
class Cycle:
    t: float          # rising zero crossing of I that starts the cycle (s)
    period: float     # to the next rising crossing of I (s)
    phase_deg: float  # phase of Q against I; -90 when I leads Q
    swing_i: float    # peak-to-peak of I over the cycle (V)
    swing_q: float    # peak-to-peak of Q over the cycle (V)


def cycles(t: np.ndarray, i: np.ndarray, q: np.ndarray) -> list[Cycle]:
    """Cycle-by-cycle frequency, phase and swing from differential I and Q."""
    ti = rising_crossings(t, i)
    tq = rising_crossings(t, q)
    out: list[Cycle] = []
    if len(ti) < 2 or len(tq) < 1:
        return out
    for a, b in zip(ti[:-1], ti[1:]):
        period = b - a
        # the Q crossing nearest to a quarter period after I's, either side
        k = int(np.argmin(np.abs(tq - (a + period / 4.0))))
        dt = tq[k] - a
        phi = -360.0 * dt / period
        phi = (phi + 180.0) % 360.0 - 180.0
        if phi == -180.0:
            phi = 180.0
        win = (t >= a) & (t <= b)
        out.append(Cycle(a, period, phi, float(np.ptp(i[win])), float(np.ptp(q[win]))))
    return out


@dataclass
class Result:
    freq_ghz: float          # mean over the settled window
    q_phase_deg: float       # mean phase of Q against I over the settled window
    swing_i_vppd: float
    swing_q_vppd: float
    t_locked: float | None   # s, absolute time in the record; None if never locked
    n_cycles: int


def measure(t, i, q, *, tol_deg: float = 5.0, min_swing: float = 0.0,
            settled_cycles: int = 20) -> Result:
    """Measure a record. ``settled_cycles`` last cycles make the settled figures."""
    cyc = cycles(np.asarray(t), np.asarray(i), np.asarray(q))
    if len(cyc) < settled_cycles + 1:
        raise WaveformError(f"only {len(cyc)} oscillation cycles in the record; "
                            f"{settled_cycles + 1} needed")
    tail = cyc[-settled_cycles:]
    f = 1.0 / np.mean([c.period for c in tail])
    ph = float(np.mean([c.phase_deg for c in tail]))
    si = float(np.mean([c.swing_i for c in tail]))
    sq = float(np.mean([c.swing_q for c in tail]))
    t_lock = None
    for c in reversed(cyc):
        ok = (abs(c.phase_deg + 90.0) <= tol_deg and c.swing_i >= min_swing
              and c.swing_q >= min_swing)
        if not ok:
            break
        t_lock = c.t
    return Result(f / 1e9, ph, si, sq, t_lock, len(cyc))


def second_harmonic(t, v, cs, n_cycles: int = 8) -> tuple[float, float, float]:
    """Second harmonic of a common-source node against its core's differential tank voltage.

    Over the last ``n_cycles`` cycles of v (rising zero crossings), returns (A, B, psi): the
    peak amplitude A of v's fundamental, the peak amplitude B of cs's component at twice that
    frequency, and its phase psi in degrees against the |v| peaks: psi = 0 when cs is highest at
    the peaks of |v|, 180 when it is lowest there.
    """
    t = np.asarray(t)
    v = np.asarray(v)
    cs = np.asarray(cs)
    tc = rising_crossings(t, v)
    if len(tc) < n_cycles + 1:
        raise WaveformError(f"only {len(tc)} cycles of v; {n_cycles + 1} needed")
    a, b = tc[-n_cycles - 1], tc[-1]
    w0 = 2 * np.pi * n_cycles / (b - a)
    tt = np.linspace(a, b, 200 * n_cycles, endpoint=False)
    vv = np.interp(tt, t, v)
    cc = np.interp(tt, t, cs)
    c1 = np.mean(vv * np.exp(-1j * w0 * (tt - a)))
    c2 = np.mean(cc * np.exp(-2j * w0 * (tt - a)))
    # |v| peaks at the fundamental's phase angle(c1) (and half a period later): the 2f
    # reference cos(2(w0 t' + angle(c1))) peaks there
    psi = np.degrees(np.angle(c2) - 2 * np.angle(c1))
    psi = (psi + 180.0) % 360.0 - 180.0
    return 2 * abs(c1), 2 * abs(c2), float(psi)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wavefile", help="wrdata file with columns time ip in qp qn (names in header)")
    ap.add_argument("--t0", type=float, default=0.0, help="reference instant (ENABLE), s")
    ap.add_argument("--tol", type=float, default=5.0, help="lock tolerance, deg")
    ap.add_argument("--min-swing", type=float, default=0.0, help="least Vppd for lock")
    ap.add_argument("--names", default="v(ip),v(in),v(qp),v(qn)", help="vector names of IP,IN,QP,QN")
    ap.add_argument("--cs", default=None,
                    help="name of a common-source node: print its 2f against core I's |v| peaks")
    args = ap.parse_args(argv)
    try:
        w = read_wrdata(args.wavefile)
        if args.cs is not None:
            names = [n.strip().lower() for n in args.names.split(",")][:2]
            missing = [n for n in names + [args.cs.lower()] if n not in w]
            if missing:
                raise WaveformError(f"vectors {missing} not in {sorted(w)}")
            t = next(iter(w.values()))
            amp, b2, psi = second_harmonic(t, w[names[0]] - w[names[1]], w[args.cs.lower()])
            print(f"swing_vppd = {2 * amp:.4f}")
            print(f"cs2f_mv = {1e3 * b2:.3f}")
            print(f"cs2f_phase_deg = {psi:.1f}")
            return 0
        names = [n.strip().lower() for n in args.names.split(",")]
        missing = [n for n in names if n not in w]
        if len(names) != 4 or missing:
            raise WaveformError(f"vectors {missing or names} not in {sorted(w)}")
        t = next(iter(w.values()))
        ip, in_, qp, qn = (w[n] for n in names)
        r = measure(t, ip - in_, qp - qn, tol_deg=args.tol, min_swing=args.min_swing)
    except WaveformError as exc:
        print(f"phase: error: {exc}", file=sys.stderr)
        return 2
    print(f"freq_ghz = {r.freq_ghz:.5f}")
    print(f"q_phase_deg = {r.q_phase_deg:.3f}")
    print(f"swing_i_vppd = {r.swing_i_vppd:.4f}")
    print(f"swing_q_vppd = {r.swing_q_vppd:.4f}")
    if r.t_locked is None:
        # a measured outcome: t_locked_ns stays unprinted, so a row that needs it fails
        print("phase: never locked within the record: t_locked_ns not printed", file=sys.stderr)
        return 0
    print(f"t_locked_ns = {(r.t_locked - args.t0) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
