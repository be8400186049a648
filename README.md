# stopstart_qvco

A power-gated quadrature LO macro on IHP SG13G2 (sg13_lv MOS, 1.2 V): two super-harmonic coupled
NMOS LC cores at 3.143 GHz that wake from power-down to locked quadrature, I leading Q, for a
concurrent dual-band 802.11n receiver (3.143 GHz puts the 2.44 and 5.25 GHz bands on IFs of 0.703
and 2.107 GHz). The wake-up seeds both cores itself: the order of the two seed edges sets Q lagging
I, and the coupling of each core's common-source second harmonic into the other core's tail holds
them 90 degrees apart.

Everything here is at transistor level (schematic, with estimated wire loads); the core is not
drawn yet, and the sequencer, the model and the datasheet are not built yet (see
`signoff/pending`).

## Block diagram

```
 BIAS_EN, FAST, CORE_EN (bench-timed on the 40 MHz clock; the sequencer comes later)
        |
 IREF -> qvco_bias --NB_TAIL_I/Q, NB_BUF, NB_DET, VB_VAR--> qvco_cores <- VTUNE
                        CORE_EN -> qvco_seed --SEED_I, SEED_Q (~T/4 later)--> |  tanks IP_T IN_T QP_T QN_T
                                   tank_inductor x4 (1.5 nH, Q 10, off the core) -+
              IP_T.. -> qvco_buf x4 -> IP IN QP QN -> mixer gate load (bench, benches/mixer_load.sp)
                                       QP QN (IP IN as dummy) -> qvco_det -> TRIP
```

| block | file | job |
|---|---|---|
| qvco_bias | ip/qvco_bias.sp | 50 uA reference into unit diodes; filtered tail biases with FAST pre-charge; buffer and detector biases; VB_VAR (~0.9 V) follower; all outputs to VSS in power-down |
| qvco_cores | ip/qvco_cores.sp | both cores: cross-coupled NMOS pairs, tails with series CORE_EN switches, AC-coupled tail-gate coupling, PMOS varactors behind cap_cmim, seed caps |
| tank_inductor | ip/tank_inductor.sp | 1.5 nH with 2.96 ohm (Q 10 at 3.143 GHz): the only ideal L and R |
| qvco_seed | ip/qvco_seed.sp | seed edges from CORE_EN, SEED_Q about 94 ps after SEED_I (tt) |
| qvco_buf | ip/qvco_buf.sp | NMOS source follower per phase, 1.2 mA sink, PMOS header for power-down |
| qvco_det | ip/qvco_det.sp | AC-coupled peak rectifier on Q (dummy on I), replica threshold, comparator, TRIP |
| qvco | ip/qvco.sp | top level, with estimated wire loads (kit cparasitic) |

## Results

Schematic (transistor level, estimated wire loads). Every figure below comes from the CI run of
`make check` (`signoff run signoff/qvco.toml`: all four corners and the ten fixed-seed mismatch
samples at tt) on commits f227d49, 7cd78e3 and b8258b5, which gave the same figures; the circuits
and benches are those of this commit (later changes touched comments, docs and the phase tool's
exit code only). The wake bench runs at VTUNE = 0.6 V with ENABLE 2 ns after a clock edge and CORE_EN
on the next edge.

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| function_typical / function_corners: t_locked_ns | <= 150 | 33.0 | 49.0 | 53.8 | **not locked** |
| quadrature: q_phase_deg (settled) | -94 .. -86 | -90.2 | -88.6 | -88.8 | **-155.3** |
| swing_i_vppd / swing_q_vppd (switch gates) | >= 0.6 | 0.962 / 0.961 | 0.926 / 0.930 | 0.715 / 0.714 | 0.962 / 0.906 |
| active_current: idd_ma | <= 16 (tt) | 8.44 | 7.20 | 7.08 | 9.51 |
| tuning_low: f_min_ghz (VTUNE 0.1 V) | <= 3.0487 | 2.850 | 2.812 | 2.799 | 2.902 |
| tuning_high: f_max_ghz (VTUNE 1.1 V) | >= 3.2373 | 3.447 | 3.352 | 3.308 | 3.531 |
| pd_current: idd_ua | <= 2 | 0.025 | 0.0004 | 0.038 | 0.980 |
| device_stress: vstress_v (own row, R7) | <= 1.5 | 1.20 | 1.08 | 1.08 | 1.32 |
| wake_late_enable: t_locked_ns, ENABLE 15 ns after the edge (own row, E1) | <= 150 | 25.0 | 46.4 | 49.8 | **not locked** (-131.5 deg) |
| settled frequency at VTUNE 0.6 V, GHz (wake) | | 3.205 | 3.336 | 3.181 | 3.031 |

Mismatch, ten fixed-seed samples at tt (quadrature_mismatch, -94 to -86 deg): q_phase_deg from
-97.5 to -85.1 (sigma 3.95 deg), **4 of 10 outside**; swing 0.93 to 0.98 Vppd; idd 8.06 to
8.78 mA. The lock range behind the spread is about 13 MHz (directed run `coupling`,
doc/design_review.rst R5), under the plan's 45 MHz.

The fast_hot misses share one cause, found in directed runs: where the varactors sit at the knee
of their C-V (VB_VAR - VTUNE about 0.4 to 0.55 V: VTUNE 0.6 V with VB_VAR at 1.00 V at
fast_hot, or VTUNE 0.35 V at tt, where a directed run ends at -2.2 deg) the cores drift from
quadrature toward 0 deg. Three attempts did not mend it; open, in doc/failures.md and
signoff/pending.

Met at tt and so function_typical: the whole macro wakes from power-down to locked quadrature,
I leading Q, 33 ns after ENABLE. Not yet measured: t_ready_ns and q_phase_ready_deg (they come
with the sequencer), the model's figures, the logic's figures, and everything on an extracted
core. Every unmet row and every part not built is in `signoff/pending` with its reason.

Time: CI (`.ci/run` from a clean clone with an empty HOME, 8 cores) took 728 s of wall time on
7cd78e3 and 661 s on b8258b5, nearly all of it the spec check's 30 ngspice runs, eight at a time. CPU per run, one ngspice thread: the wake bench 3 min 8 s at tt
(130 ns at a 5 ps step), tune 3 min 14 s (two wakes of 62 ns at 4 ps), pd under a minute.

## Commands

    make wake CORNER=tt     # the main job: the wake bench at one corner, prints its figures
    make check              # the test command: tests, then signoff run on each configuration in signoff/

Also: `make quad` (the wake bench over the ten fixed-seed mismatch samples at tt), `make tune`,
`make pd`, `make directed` (the design review's directed runs: coupling sense, seed window, lock
range, one core's common-source second harmonic), `make test` (pytest only).

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It
judges what the project builds against the locked limits, `signoff/qvco.limits.toml`, a copy of
the specification's limits that is never edited. Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (`signoff/pending`); that is where this project stands.

`.ci/run` installs what the project uses, prints the pending list, and runs `make check`, which
fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

`ip/` circuits, one block a file; `benches/` ngspice decks (and `benches/directed.toml`, the
directed runs' configuration); `qvco/` Python: the zero-crossing phase measurement (`phase.py`,
product code) and the wake bench's post script; `tests/` pytest tests and their inputs in
`tests/cases/` (written by `tests/cases/make_cases.py`); `signoff/` the sign-off configuration,
the locked limits and the pending list; `doc/` the design review table (`design_review.rst`) and
the design failures (`failures.md`).
