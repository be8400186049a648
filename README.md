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

Schematic (transistor level, estimated wire loads), the wake bench at VTUNE = 0.6 V with ENABLE
2 ns after a clock edge. Each figure comes from the run named in its column: `signoff sim
signoff/qvco.toml BENCH --corner C --samples 0` on commit 33d037b with the cores' varactor-bias
filter as now committed (runs of 2026-12-21). The CI run's table (`signoff run`, all corners and the
mismatch samples) is in build/signoff/qvco/ after `make check`; its figures are copied below once it
has run (see "CI run").

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| function_typical / function_corners: t_locked_ns | <= 150 | 33.0 | 49.0 | 53.8 | **not locked** (-155 deg) |
| quadrature: q_phase_deg | -94 .. -86 | -90.2 | -88.6 | -88.8 | **-155.3** |
| swing_i_vppd / swing_q_vppd | >= 0.6 | 0.96 / 0.96 | 0.93 / 0.93 | 0.71 / 0.71 | 0.96 / 0.91 |
| active_current: idd_ma | <= 16 (tt) | 8.44 | 7.20 | 7.08 | 9.51 |
| device_stress: vstress_v (own row) | <= 1.5 | 1.20 | 1.08 | 1.08 | 1.32 |
| tuning_low: f_min_ghz (VTUNE 0.1 V) | <= 3.0487 | 2.850 | 2.812 | 2.799 | 2.903 |
| tuning_high: f_max_ghz (VTUNE 1.1 V) | >= 3.2373 | 3.447 | 3.352 | 3.308 | 3.531 |
| pd_current: idd_ua | <= 2 | 0.025 | | | 0.98 |
| wake_late_enable: t_locked_ns, ENABLE 15 ns after the edge (own row) | <= 150 | 24.95 | | | |

Over the ten fixed-seed mismatch samples at tt (`make quad`, same commit): q_phase_deg from -97.5
to -85.1 deg (sigma 3.95 deg), 4 of 10 outside the quadrature_mismatch row's -94 to -86 deg; swing
0.93 to 0.98 Vppd; idd 8.06 to 8.78 mA. The lock range behind it is about 13 MHz (directed run
`coupling`, doc/design_review.rst R5), under the plan's 45 MHz.

CPU per run (one ngspice thread, this machine): the wake bench 3 min 8 s at tt (130 ns, 5 ps step);
tune 3 min 14 s (two wakes of 62 ns); pd under a minute.

Not yet measured: t_ready_ns and q_phase_ready_deg (they come with the sequencer), the model's
figures, the logic's figures, and everything on an extracted core. Every unmet row and every part
not built is in `signoff/pending` with its reason.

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
