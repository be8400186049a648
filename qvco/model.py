"""Wake time, quadrature and phase noise model of stopstart_qvco"""

from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qvco.phase import WaveformError, cycles

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ("qvco_bias", "qvco_cores", "qvco_seed", "qvco_buf", "qvco_det", "tank_inductor")

K_BOLTZMANN = 1.380649e-23      # J/K
OFFSET_HZ = 1e6                 # phase noise offset
DCQ_F = 3e-15                   # known offset on each of core Q's tank nodes (model_lock)
LOCK_WINDOW_S = (30e-9, 40e-9)  # settled window of model_lock
SAMPLES = 30                    # mismatch samples of model_mismatch, seeds 1 to SAMPLES


class ModelError(Exception):
    """A simulation failed, or its output is missing or garbled."""


# ---- equations ----

@dataclass
class Tank:
    f0: float   # resonance, Hz
    g: float    # net differential conductance at f0, S (negative while the pair has gain)
    c: float    # differential capacitance, F


def resonance(f: np.ndarray, z: np.ndarray) -> Tank:
    """Resonance of a differential parallel tank from its impedance record Z(f).

    Y = 1/Z = G + jB with B = wC - 1/(wL): f0 is where B crosses zero upwards, G is Re Y there,
    and dB/dw = C + 1/(w^2 L) = 2C at f0.
    """
    f = np.asarray(f, dtype=float)
    y = 1.0 / np.asarray(z, dtype=complex)
    b = y.imag
    k = np.nonzero((b[:-1] < 0.0) & (b[1:] >= 0.0))[0]
    if len(k) != 1:
        raise ModelError(f"the tank record has {len(k)} resonances between "
                         f"{f[0] / 1e9:.3f} and {f[-1] / 1e9:.3f} GHz; 1 expected")
    k = int(k[0])
    f0 = f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k])
    g = float(np.interp(f0, f, y.real))
    db_dw = (b[k + 1] - b[k]) / (2 * math.pi * (f[k + 1] - f[k]))
    return Tank(float(f0), g, db_dw / 2.0)


def growth_constant(c: float, gm: float, rp: float) -> float:
    """tau = 2C / (gm/2 - 1/Rp): the cross-coupled pair's -2/gm across the tank's Rp leaves a
    net negative conductance, and the envelope grows as exp(t/tau)."""
    net = gm / 2.0 - 1.0 / rp
    if net <= 0.0:
        raise ModelError(f"gm/2 = {gm / 2e-3:.3f} mS does not exceed 1/Rp = {1e3 / rp:.3f} mS: "
                         "the core does not start")
    return 2.0 * c / net


def growth_time(tau: float, a_seed: float, a_trip: float) -> float:
    """t = tau ln(A_trip / A_seed): from the seed's amplitude to the detector's threshold."""
    if a_seed <= 0.0 or a_trip <= 0.0:
        raise ModelError(f"amplitudes must be positive (seed {a_seed}, trip {a_trip})")
    return tau * math.log(a_trip / a_seed)


def trip_amplitude(threshold_vppd: float, buffer_gain: float) -> float:
    """A_trip: the detector's threshold at the buffer outputs (Vppd), as a peak differential
    amplitude on the tank."""
    if buffer_gain <= 0.0:
        raise ModelError(f"buffer gain {buffer_gain} is not positive")
    return threshold_vppd / 2.0 / buffer_gain


def blanking_time(t: np.ndarray, i: np.ndarray, t_reset: float, c: float, v: float) -> float:
    """End of the detector's blanking: the timer current I(t), once its reset opens at t_reset,
    charges C_TD to the level V_M that releases TRIP: integral of I dt from t_reset = C_TD V_M.
    A negative current (the reset still closing) holds the node at 0 V and adds no charge; past
    the record the current is taken as its last value."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not t[0] <= t_reset < t[-1]:
        raise ModelError(f"the timer's reset opens at {t_reset:.3e} s, outside the record")
    if c <= 0.0 or v <= 0.0:
        raise ModelError(f"timer capacitance {c} and level {v} must be positive")
    keep = t >= t_reset
    tt = np.concatenate(([t_reset], t[keep]))
    ii = np.clip(np.concatenate(([np.interp(t_reset, t, i)], i[keep])), 0.0, None)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(tt) * (ii[1:] + ii[:-1]) / 2.0)))
    need = c * v
    k = np.nonzero(charge >= need)[0]
    if len(k):
        k = int(k[0])
        return float(tt[k - 1] + (need - charge[k - 1]) / (charge[k] - charge[k - 1])
                     * (tt[k] - tt[k - 1]))
    if ii[-1] <= 0.0:
        raise ModelError("the blanking timer's current is not positive at the end of its record")
    return float(tt[-1] + (need - charge[-1]) / ii[-1])


@dataclass
class Wake:
    growth_path: float   # CORE_EN to TRIP by the seed, the growth and the detector, s
    blanking_path: float  # CORE_EN to TRIP by the blanking's end, s
    total: float         # CORE_EN to TRIP, the later of the two
    blanking_sets: bool


def wake_time(t_seed: float, t_growth: float, t_det: float, t_blank: float, t_lead: float,
              t_release: float) -> Wake:
    """CORE_EN to TRIP: TRIP needs both the swing (seed delay + growth + detector delay) and the
    end of the blanking, which runs from BIAS_EN and so ends t_blank - t_lead after CORE_EN
    (plus the comparator's release)."""
    growth_path = t_seed + t_growth + t_det
    blanking_path = t_blank - t_lead + t_release
    return Wake(growth_path, blanking_path, max(growth_path, blanking_path),
                blanking_path > growth_path)


def offset_frequency(f: float, dcq: float, c_node: float) -> float:
    """df = f dcq / (2 C_node): a small dcq on both tank nodes of one core, each of C_node."""
    return f * dcq / (2.0 * c_node)


def lock_range(df: float, d_plus_deg: float, d_minus_deg: float) -> float:
    """df_L from the phase of Q against I with core Q offset by +df and by -df.

    With the two cores' second harmonics pulling each other through the tails ("A Dual-Band CMOS
    Receiver for IEEE 802.11n Wireless LAN", section II.D), the phase error d from quadrature
    obeys sin 2d = df / df_L, as Adler's locking condition ("A Study of Locking Phenomena in
    Oscillators") does for the phase against an injected signal. The cores' own offset d0 adds
    sin 2d0 to both runs and cancels in the difference.
    """
    s = math.sin(math.radians(2.0 * d_plus_deg)) - math.sin(math.radians(2.0 * d_minus_deg))
    if abs(d_plus_deg - d_minus_deg) >= 90.0 or s == 0.0:
        raise ModelError(f"phases {d_plus_deg:.2f} and {d_minus_deg:.2f} deg: not locked")
    return abs(2.0 * df / s)


def quadrature_error_deg(df: float, df_l: float) -> float:
    """d = asin(df / df_L) / 2: the static quadrature error of cores df apart."""
    if abs(df) >= df_l:
        raise ModelError(f"offset {df / 1e6:.3f} MHz exceeds the lock range {df_l / 1e6:.3f} MHz")
    return math.degrees(math.asin(df / df_l) / 2.0)


def quadrature_sigma_deg(sigma_df: float, df_l: float) -> float:
    """sigma_d = sigma_df / (2 df_L), small errors of sin 2d = df / df_L."""
    return math.degrees(sigma_df / (2.0 * df_l))


def leeson_dbc(offset: float, f0: float, ql: float, ps: float, noise_factor: float,
               temp_k: float) -> float:
    """L(df) = 10 log10[(2 F k T / Ps)(1 + (f0 / (2 QL df))^2)], Leeson, "A Simple Model of
    Feedback Oscillator Noise Spectrum", its single-sideband noise expression (the flicker
    corner left out)."""
    return 10.0 * math.log10(2.0 * noise_factor * K_BOLTZMANN * temp_k / ps
                             * (1.0 + (f0 / (2.0 * ql * offset)) ** 2))


def loaded_q(f0: float, c: float, rp: float) -> float:
    """QL = w0 C Rp: the tank's quality factor with its loads, the pair's gain left out."""
    return 2.0 * math.pi * f0 * c * rp


def signal_power(amp: float, rp: float) -> float:
    """Ps = A^2 / (2 Rp): the power that a differential peak amplitude A delivers to Rp."""
    return amp ** 2 / (2.0 * rp)


def noise_factor(s_i: float, rp: float, temp_k: float) -> float:
    """F = S_i Rp / (4 k T): the tank's whole noise current density over its loss's own."""
    return s_i * rp / (4.0 * K_BOLTZMANN * temp_k)


# ---- simulations ----

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def expand(path: Path) -> list[str]:
    """The deck's lines with its includes inlined, except the listed cells' own files, which the
    netlist from signoff holds."""
    if not path.is_file():
        raise ModelError(f"deck not found: {path}")
    out = []
    for line in path.read_text().splitlines():
        m = INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        target = (path.parent / m.group(1).strip("\"'")).resolve()
        if target.parent == ROOT / "ip" and target.stem in CELLS:
            continue
        out += expand(target)
    return out


def set_params(lines: list[str], params: dict[str, float]) -> list[str]:
    """Replace the defaults of .param entries by name; every name must be found."""
    left = dict(params)
    out = []
    for line in lines:
        if line.lower().startswith(".param"):
            for name in list(left):
                pattern = re.compile(rf"(?<![\w]){re.escape(name)}=\S+")
                if pattern.search(line):
                    line = pattern.sub(f"{name}={left.pop(name):.6g}", line)
        out.append(line)
    if left:
        raise ModelError(f"no .param entry for {sorted(left)}")
    return out


def mismatch_header(header: str, seed: int) -> str:
    """The corner's header with the kit's mismatch sections and its own seed."""
    out = re.sub(r"(corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?\b",
                 r"\1\2_mismatch", header)
    out, n = re.subn(r"\bseed=\d+", f"seed={seed}", out)
    if n == 0:
        out += f"\n.option seed={seed}\n"
    return out


def ngspice_errors(log: str, may_fail: tuple[str, ...] = ()) -> list[str]:
    """The log's error lines, less the failed measures named in may_fail."""
    return [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")
            and not any(re.search(rf"measure\s+{m}\s", ln) for m in may_fail)]


@dataclass
class Run:
    name: str
    figures: dict[str, float]
    folder: Path


def simulate(deck: str, folder: Path, header: Path, netlist: Path,
             params: dict[str, float] | None = None, tag: str = "",
             may_fail: tuple[str, ...] = ()) -> Run:
    """Run benches/DECK.sp in ngspice on the corner's header and netlist; read its figures.

    Any ngspice error fails the run, except a failed measure named in may_fail, which the deck
    must then catch itself."""
    lines = set_params(expand(BENCHES / f"{deck}.sp"), params or {})
    name = deck + tag
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    errors = ngspice_errors(log, may_fail)
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {proc.returncode}"
        raise ModelError(f"{name}: ngspice failed ({first.strip()}); see {folder / name}.log")
    figures = {}
    for ln in proc.stdout.splitlines():
        m = FIGURE.match(ln)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    print(f"model: {name} done, {cpu:.0f} s CPU", file=sys.stderr)
    return Run(name, figures, folder)


def need(run: Run, *names: str) -> list[float]:
    missing = [n for n in names if n not in run.figures]
    if missing:
        raise ModelError(f"{run.name} printed no {', '.join(missing)}; see {run.name}.log")
    return [run.figures[n] for n in names]


def read_record(path: Path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file with vector names; a name on two columns is a complex vector."""
    if not path.is_file():
        raise ModelError(f"record not found: {path}")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as exc:
        raise ModelError(f"{path}: not a number: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: garbled data under {len(names)} names")
    out: dict[str, np.ndarray] = {}
    k = 0
    while k < len(names):
        if k + 1 < len(names) and names[k + 1] == names[k]:
            out[names[k].lower()] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            out[names[k].lower()] = data[:, k]
            k += 1
    return out


def column(record: dict[str, np.ndarray], name: str, path: Path) -> np.ndarray:
    if name not in record:
        raise ModelError(f"{path}: no vector {name} (has {sorted(record)})")
    return record[name]


def lock_phase(path: Path) -> tuple[float, float, float]:
    """Mean phase of Q against I, frequency and core I's peak amplitude over the settled window."""
    w = read_record(path)
    t = column(w, "time", path)
    i = column(w, "v(ip)", path) - column(w, "v(in)", path)
    q = column(w, "v(qp)", path) - column(w, "v(qn)", path)
    sel = [c for c in cycles(t, i, q) if LOCK_WINDOW_S[0] <= c.t < LOCK_WINDOW_S[1]]
    if len(sel) < 10:
        raise ModelError(f"{path}: only {len(sel)} cycles in the settled window")
    phase = float(np.mean([c.phase_deg for c in sel]))
    freq = 1.0 / float(np.mean([c.period for c in sel]))
    amp = float(np.mean([c.swing_i for c in sel])) / 2.0
    return phase, freq, amp


# ---- the model at one corner ----

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the wake, quadrature and noise model at one corner")
    ap.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples")
    args = ap.parse_args(argv)
    try:
        env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "TEMP")}
        unset = [f"SIGNOFF_{k}" for k, v in env.items() if not v]
        if unset:
            raise ModelError(f"{', '.join(unset)} not set: run through signoff")
        folder, header, netlist = Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"])
        temp_k = float(env["TEMP"]) + 273.15
        for p in (header, netlist):
            if not p.is_file():
                raise ModelError(f"not found: {p}")
        report(folder, header, netlist, temp_k, args.samples)
    except (ModelError, WaveformError) as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        return 2
    return 0


def report(folder: Path, header: Path, netlist: Path, temp_k: float, samples: int) -> None:
    # simulate core I's tank, the seed and the blanking timer in the macro
    core = simulate("model_core", folder, header, netlist)
    (tail_a, f_noise, s_v, v_m, i_td, c_td, t_lead_ns, t_bias_en, t_reset, t_seed_ns,
     a_seed) = need(core, "tail_current_a", "noise_f_hz", "noise_v2_hz", "timer_level_v",
                    "timer_current_a", "timer_cap_f", "lead_ns", "bias_en_s", "timer_reset_s",
                    "seed_delay_ns", "seed_amp_v")
    rec_on = read_record(folder / "tank_on")
    rec_off = read_record(folder / "tank_off")
    f_ac = column(rec_on, "frequency", folder / "tank_on")
    z_on = column(rec_on, "z", folder / "tank_on")
    on = resonance(f_ac, z_on)
    off = resonance(column(rec_off, "frequency", folder / "tank_off"),
                    column(rec_off, "z", folder / "tank_off"))
    g_buf = float(np.abs(np.interp(on.f0, f_ac, column(rec_on, "buffer_gain",
                                                        folder / "tank_on"))))

    # take Rp with the tails off, and gm from the conductance that the tails add
    rp = 1.0 / off.g
    gm = 2.0 * (off.g - on.g)
    c = on.c
    tau = growth_constant(c, gm, rp)

    # find the lock range, frequency and swing of the coupled cores
    simulate("model_lock", folder, header, netlist)
    d_plus, f_plus, a_plus = lock_phase(folder / "lock_3f")
    d_minus, f_minus, a_minus = lock_phase(folder / "lock_-3f")
    f0 = (f_plus + f_minus) / 2.0
    amp = (a_plus + a_minus) / 2.0
    l_diff = 1.0 / ((2 * math.pi * on.f0) ** 2 * c)
    c_node = 2.0 / ((2 * math.pi * f0) ** 2 * l_diff)
    df = offset_frequency(f0, DCQ_F, c_node)
    df_l = lock_range(df, d_plus + 90.0, d_minus + 90.0)

    # draw each core's resonance over the mismatch samples
    offsets = []
    for seed in range(1, samples + 1):
        h = folder / f"header_mismatch_{seed}.spice"
        h.write_text(mismatch_header(header.read_text(), seed))
        run = simulate("model_mismatch", folder, h, netlist, tag=f"_{seed}")
        offsets.append(need(run, "df_hz")[0])
    if len(offsets) < 2:
        raise ModelError("at least two mismatch samples are needed")
    df_mean = float(np.mean(offsets))
    sigma_df = float(np.std(offsets, ddof=1))

    # charge C_TD to V_M with the timer's current
    timer = read_record(folder / "timer")
    t_end = blanking_time(column(timer, "time", folder / "timer"),
                          column(timer, "timer_current", folder / "timer"), t_reset, c_td, v_m)
    t_blank = t_end - t_bias_en

    # measure the detector's threshold, its delay on the modelled envelope and its release
    det = simulate("model_det", folder, header, netlist, params={
        "flo": on.f0, "tau": tau, "a_seed": 2.0 * a_seed * g_buf, "a_max": 2.0 * amp * g_buf,
        "t_release": t_blank + 30e-9})
    threshold_vppd, t_det_ns, t_release_ns = need(det, "threshold_vppd", "det_delay_ns",
                                                  "release_ns")
    a_trip = trip_amplitude(threshold_vppd, g_buf)
    t_growth = growth_time(tau, a_seed, a_trip)
    wake = wake_time(t_seed_ns * 1e-9, t_growth, t_det_ns * 1e-9, t_blank, t_lead_ns * 1e-9,
                     t_release_ns * 1e-9)

    # estimate the phase noise
    s_i = s_v * abs(np.interp(f_noise, f_ac, 1.0 / z_on)) ** 2
    factor = noise_factor(s_i, rp, temp_k)
    ql = loaded_q(f0, c, rp)
    ps = signal_power(amp, rp)
    pn = leeson_dbc(OFFSET_HZ, f0, ql, ps, factor, temp_k)

    # run the transistors' own wake
    trn = simulate("model_wake", folder, header, netlist, may_fail=("t_trip",))
    t_trn_ns, t_trn_growth_ns, end_1, end_2 = need(
        trn, "blanking_run_ns", "growth_run_ns", "blanking_run_end_s", "growth_run_end_s")
    for ns, end, horizon in ((t_trn_ns, end_1, 110e-9), (t_trn_growth_ns, end_2, 85e-9)):
        if ns <= 0.0 and end < 0.999 * horizon:
            raise ModelError(f"model_wake stopped at {end * 1e9:.2f} ns without TRIP")

    figures = [
        ("tail_current_ma", tail_a * 1e3),
        ("gm_ms", gm * 1e3),
        ("rp_ohm", rp),
        ("c_tank_pf", c * 1e12),
        ("f_small_signal_ghz", on.f0 / 1e9),
        ("tau_ns", tau * 1e9),
        ("seed_amp_mv", a_seed * 1e3),
        ("trip_amp_mv", a_trip * 1e3),
        ("buffer_gain", g_buf),
        ("growth_ns", t_growth * 1e9),
        ("seed_delay_ns", t_seed_ns),
        ("det_delay_ns", t_det_ns),
        ("timer_current_ua", i_td * 1e6),
        ("timer_cap_ff", c_td * 1e15),
        ("timer_level_v", v_m),
        ("blanking_ns", t_blank * 1e9),
        ("enable_lead_ns", t_lead_ns),
        ("release_ns", t_release_ns),
        ("wake_growth_path_ns", wake.growth_path * 1e9),
        ("wake_blanking_path_ns", wake.blanking_path * 1e9),
        ("wake_model_ns", wake.total * 1e9),
        ("lock_range_mhz", df_l / 1e6),
        ("core_offset_mhz", df_mean / 1e6),
        ("sigma_df_mhz", sigma_df / 1e6),
        ("quad_offset_deg", quadrature_error_deg(df_mean, df_l)),
        ("quad_sigma_deg", quadrature_sigma_deg(sigma_df, df_l)),
        ("f0_ghz", f0 / 1e9),
        ("amp_vppd", 2.0 * amp),
        ("ql", ql),
        ("ps_mw", ps * 1e3),
        ("noise_factor", factor),
        ("pn_1mhz_dbc", pn),
    ]
    for name, value in figures:
        print(f"{name} = {value:.4g}")

    if wake.blanking_sets:
        print("model: the blanking sets the wake time; the growth and the detector take "
              f"{wake.growth_path * 1e9:.2f} ns of the {wake.total * 1e9:.2f} ns")
    else:
        print("model: the growth and the detector set the wake time; the blanking ends "
              f"{wake.blanking_path * 1e9:.2f} ns after CORE_EN")
    print("model: phase noise is a Leeson estimate from .noise at the operating point and the "
          "tank's Q; ngspice has no periodic noise analysis")
    print(f"model: the frequency spread is each core's small-signal resonance over {samples} "
          "mismatch samples; the swing's own spread through the varactors is not in it")

    # compare
    if t_trn_ns > 0.0:
        print(f"wake_transistors_ns = {t_trn_ns:.4g}")
        print(f"wake_err_pct = {100.0 * abs(wake.total * 1e9 - t_trn_ns) / t_trn_ns:.3g}")
    else:
        print("model: the transistors' blanking run saw no TRIP within 80 ns of CORE_EN: "
              "wake_err_pct not printed")
    if t_trn_growth_ns > 0.0:
        print(f"growth_transistors_ns = {t_trn_growth_ns:.4g}")
        print(f"growth_err_pct = "
              f"{100.0 * abs(wake.growth_path * 1e9 - t_trn_growth_ns) / t_trn_growth_ns:.3g}")
    else:
        print("model: the transistors' growth run saw no TRIP within 30 ns of CORE_EN: "
              "growth_err_pct not printed")


if __name__ == "__main__":
    sys.exit(main())
