"""Generator of the phase measurement's test waveforms (tests/cases/*.txt).

Writes ngspice-wrdata-style files (header of vector names, one row per instant, time first) of
differential sines at 3.143 GHz with known phase, swing and start-up. Run from the project root:
``python3 tests/cases/make_cases.py``. The files it writes are committed beside it.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
F0 = 3.143e9


def write(name, t, cols):
    names = ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
    data = np.column_stack([t] + cols)
    with open(HERE / name, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def quad(phase_deg, swing_i=1.0, swing_q=1.0, t_on=0.0, t_end=16e-9, step=10e-12,
         f=F0, cm=0.55, jump=None):
    """Differential I and Q of given peak-to-peak swing; Q at phase_deg against I.

    Before t_on both are silent (a 1 uV ripple, so no crossing is missed or invented).
    jump = (t, new_phase_deg) switches Q's phase at time t.
    """
    t = np.arange(0.0, t_end, step)
    w = 2 * np.pi * f
    ph = np.full_like(t, np.radians(phase_deg))
    if jump is not None:
        ph = np.where(t >= jump[0], np.radians(jump[1]), ph)
    on = (t >= t_on).astype(float)
    i = 0.5 * swing_i * np.sin(w * t) * on
    q = 0.5 * swing_q * np.sin(w * t + ph) * on
    return t, [cm + i / 2, cm - i / 2, cm + q / 2, cm - q / 2]


if __name__ == "__main__":
    t, c = quad(-90.0, 1.0, 0.8)
    write("quad_m90.txt", t, c)
    t, c = quad(-85.0, 0.7, 1.2)
    write("quad_m85.txt", t, c)
    # I and Q given swapped: the file names Q's waveform I and I's Q
    t, c = quad(-90.0, 1.0, 1.0)
    write("quad_swapped.txt", t, [c[2], c[3], c[0], c[1]])
    # phase wanders off by 20 degrees at 8 ns and comes back to -90 at 12 ns: lock at 12 ns
    t, c = quad(-90.0, 1.0, 1.0, jump=(8e-9, -110.0))
    t2, c2 = quad(-90.0, 1.0, 1.0)
    c = [np.where(t >= 12e-9, b, a) for a, b in zip(c, c2)]
    write("quad_relock.txt", t, c)
    # silent until 5 ns, then full swing at -90: lock at the first cycle after 5 ns
    t, c = quad(-90.0, 1.0, 1.0, t_on=5e-9)
    write("quad_late_start.txt", t, c)
    # unequal swings in both orders (lock needs both above the limit)
    t, c = quad(-90.0, 0.5, 1.0)
    write("quad_i_small.txt", t, c)
    t, c = quad(-90.0, 1.0, 0.5)
    write("quad_q_small.txt", t, c)
    # wake records as benches/wake.sp writes them: ENABLE at 2 ns, CORE_EN at 9.5 ns, oscillation
    # from 10 ns, switch gates at 0.9 of the outputs. In wake_record.txt the seeds leave Q at
    # -60 deg until 13 ns, then -90; the frequency is 1% high until 14 ns: lock at 13 ns, the
    # third cycle after CORE_EN reads -60 deg, and the five cycles from lock read about 0.6% high.
    # READY rises at 12 ns, while Q still reads -60 deg, and at 18 ns in wake_ready_late.txt.
    # wake_unlocked.txt has Q leading I (+90 deg): never locked, READY stays low and FAULT rises
    # at 20 ns.
    for name, ph, t_ready, t_fault in (("wake_record.txt", -90.0, 12e-9, None),
                                       ("wake_ready_late.txt", -90.0, 18e-9, None),
                                       ("wake_unlocked.txt", 90.0, None, 20e-9)):
        t = np.arange(0.0, 24e-9, 10e-12)
        f = np.where(t < 14e-9, 1.01 * F0, F0)
        theta = 2 * np.pi * np.cumsum(f) * 10e-12
        qph = np.radians(np.where((t < 13e-9) & (ph < 0), -60.0, ph))
        on = (t >= 10e-9).astype(float)
        i = 0.5 * np.sin(theta) * on
        q = 0.5 * np.sin(theta + qph) * on
        c = [0.55 + i / 2, 0.55 - i / 2, 0.55 + q / 2, 0.55 - q / 2]
        ena = np.where(t >= 2e-9, 1.2, 0.0)
        core_en = np.where(t >= 9.5e-9, 1.2, 0.0)
        ready = np.where(t >= (t_ready or 1.0), 1.2, 0.0)
        fault = np.where(t >= (t_fault or 1.0), 1.2, 0.0)
        names = ["time", "v(ena)", "v(core_en)", "v(ready)", "v(fault)", "v(ip)", "v(in)",
                 "v(qp)", "v(qn)", "v(xli.sgp)", "v(xli.sgn)", "v(xlq.sgp)", "v(xlq.sgn)"]
        sg = [0.8 + 0.9 * (x - 0.55) for x in c]
        data = np.column_stack([t, ena, core_en, ready, fault] + c + sg)
        with open(HERE / name, "w") as fh:
            fh.write(" ".join(names) + "\n")
            for row in data:
                fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    # cores bench records (45 ns): -90 deg, -100 deg (a core offset), and a phase that drifts
    # linearly from -90 to -100 deg over the record
    t, c = quad(-90.0, 1.0, 1.0, t_end=45e-9)
    write("cores_m90.txt", t, c)
    t, c = quad(-100.0, 1.0, 1.0, t_end=45e-9)
    write("cores_m100.txt", t, c)
    t = np.arange(0.0, 45e-9, 10e-12)
    theta = 2 * np.pi * F0 * t
    qph = np.radians(-90.0 - 10.0 * t / 45e-9)
    i = 0.5 * np.sin(theta)
    q = 0.5 * np.sin(theta + qph)
    write("cores_drift.txt", t, [0.55 + i / 2, 0.55 - i / 2, 0.55 + q / 2, 0.55 - q / 2])
    # garbled: a row cut short and a word in the data
    lines = (HERE / "quad_m90.txt").read_text().splitlines()
    lines[40] = lines[40].split()[0] + " 0.5 0.5"
    lines[41] = lines[41].replace(lines[41].split()[2], "nan?", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines[:200]) + "\n")
