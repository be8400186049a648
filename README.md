# stopstart_qvco

stopstart_qvco is a power-gated quadrature LO macro on IHP SG13G2 (sg13_lv MOS, 1.2 V) for a
concurrent dual-band 802.11n receiver: at 3.143 GHz it puts the 2.44 and 5.25 GHz bands on IFs of
0.703 and 2.107 GHz. Two NMOS LC cores are coupled through their common-source second harmonics,
each into the other's tail gate, which holds them 90 degrees apart. The macro wakes from
power-down to locked quadrature, I leading Q, in tens of nanoseconds: it seeds both cores itself,
and the order of the two seed edges sets Q lagging I.

The circuits are transistor level. The core is drawn (`layout/qvco_cores.py`), signed off on its
own, and the macro's rows are judged on its extracted netlist with the other blocks' schematics. The sequencer, the model and the datasheet
are not built yet (see `signoff/pending`).

## Block diagram

```
 BIAS_EN, FAST, CORE_EN (bench-timed on the 40 MHz clock until the sequencer is built)
        |
 IREF -> qvco_bias --NB_TAIL, NB_BUF, NB_DET, VB_VAR--> qvco_cores <- VTUNE
                        CORE_EN -> qvco_seed --SEED_I, SEED_Q (T/4 later)--> |  tanks IP_T IN_T QP_T QN_T
                                   tank_inductor x4 (1.5 nH, Q 10, off the core) -+
              IP_T.. -> qvco_buf x4 -> IP IN QP QN -> mixer switching quads (bench, benches/mixer_quad.sp)
                                       QP QN (IP IN as dummy) -> qvco_det -> TRIP
```

| block | file | job |
|---|---|---|
| qvco_bias | ip/qvco_bias.sp | 50 uA reference into unit diodes; one filtered tail bias line for both cores, held stiff by FAST-gated wide diodes until about 10 ns after the CORE_EN edge; buffer and detector biases; VB_VAR (0.91 to 0.94 V) from a compensated flipped voltage follower with a drive phase for the wake-up charge; all outputs to VSS in power-down |
| qvco_cores | ip/qvco_cores.sp | one core subcircuit instantiated twice: cross-coupled pair (five devices a side), 2 mA tail at L = 1 um behind a CORE_EN switch, a 0.2 mA keeper on the common-source node, Cc 3 pF to the other core's tail gate, PMOS varactors in three bias groups a side (wells on VDD, taps 0.25 V apart from a 1 kohm rppd string), their nodes tied to the taps until CORE_EN, per-core tuning filter, seed caps on all four tank nodes |
| tank_inductor | ip/tank_inductor.sp | 1.5 nH with 2.96 ohm (Q 10 at 3.143 GHz): the only ideal L and R |
| qvco_seed | ip/qvco_seed.sp | seed edges from CORE_EN; SEED_Q an RC delay of kit passives after SEED_I |
| qvco_buf | ip/qvco_buf.sp | NMOS source follower per phase, 1.2 mA sink, PMOS header for power-down |
| qvco_det | ip/qvco_det.sp | AC-coupled peak rectifier on Q (dummy on I), replica threshold, comparator, blanking timer, TRIP |
| qvco | ip/qvco.sp | top level, with estimated loads (kit cparasitic) on the wires between blocks; the core's own wiring comes with its extracted netlist |

## Pins

| pin | direction | range |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IREF | in | 50 uA into the pin (about 0.6 V); off in power-down |
| VTUNE | in | 0.1 to 1.1 V; up raises the frequency |
| BIAS_EN | in | logic 0 / VDD; rises with ENABLE |
| FAST | in | logic; high from ENABLE to the CORE_EN edge |
| CORE_EN | in | logic; rises at the first 40 MHz clock edge after ENABLE. ENABLE must arrive at most 15 ns after a rising edge |
| IP, IN, QP, QN | out | LO phases from source followers, common mode 0.39 to 0.68 V, each into an AC-coupled switching-quad gate |
| TRIP | out | logic; high when the Q swing at the buffer outputs exceeds about 0.44 Vppd; held low for about 35 ns after the bias starts |

## Results

All figures are schematic (transistor level, with estimated wire loads), from `signoff run
signoff/qvco.toml` in the CI run named below (every locked row and project row at the four
corners, the ten fixed-seed mismatch samples at tt). The wake bench runs at VTUNE 0.6 V with
ENABLE 2 ns after a clock edge and CORE_EN on the next edge, unless a row says otherwise.

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| function_typical / function_corners: t_locked_ns | <= 150 | 25.8 | 36.6 | 39.2 | 49.8 |
| wake_late_enable: t_locked_ns, ENABLE 15 ns after the edge | <= 150 | 19.3 | 31.6 | 34.8 | 40.9 |
| wake_vtune_ends: t_locked_ns at VTUNE 0.1 / 1.1 V | <= 150 | 31.2 / 25.4 | 36.6 / 36.7 | 37.6 / 38.5 | 44.2 / 44.6 |
| quadrature: q_phase_deg (settled) | -94 .. -86 | -89.2 | -89.4 | -89.2 | -88.5 |
| quadrature_vtune_ends: q_phase_deg at VTUNE 0.1 / 1.1 V | -94 .. -86 | -89.5 / -89.2 | -89.6 / -89.4 | -89.3 / -89.2 | -89.6 / -88.3 |
| swing_i / swing_q: Vppd at the switch gates | >= 0.6 | 1.28 / 1.29 | 1.26 / 1.26 | 1.03 / 1.03 | 1.24 / 1.24 |
| active_current: idd_ma | <= 16 (tt) | 9.98 | 8.97 | 8.41 | 10.77 |
| tuning_low: f_min_ghz (VTUNE 0.1 V) | <= 3.0487 | 2.909 | 2.866 | 2.836 | 2.957 |
| tuning_high: f_max_ghz (VTUNE 1.1 V) | >= 3.2373 | 3.408 | 3.289 | 3.284 | 3.533 |
| pd_current: idd_ua | <= 2 | 0.029 | 0.0004 | 0.055 | 1.144 |
| device_stress: vstress_v (VTUNE 0.6 and 0.1 V) | <= 1.5 | 1.20 | 1.08 | 1.08 | 1.32 |
| seed_phase: seed_phase_deg | -135 .. -45 | -91.5 | -125.6 | -115.4 | -68.1 |
| freq_at_lock: freq_err_lock_pct | <= 0.5 | **1.30** | 0.12 | 0.37 | 0.22 |
| cores_quadrature: cores q_phase_deg, VTUNE 0.1 / 0.5 / 1.1 V | -91 .. -89 | -89.7 / -89.7 / -89.7 | -89.7 / -89.9 / -89.8 | -89.5 / -89.8 / -89.7 | -89.8 / -89.5 / -89.6 |
| cores_lock_range: MHz, VTUNE 0.1 / 0.5 / 1.1 V | >= 10 | 13.0 / 14.3 / 14.9 | 17.0 / 19.4 / 18.6 | 10.7 / 13.5 / 15.2 | **9.3 / 9.4** / 10.6 |
| det_threshold: trip_static_vppd | 0.28 .. 0.57 | 0.441 | 0.435 | 0.440 | 0.451 |
| vbvar_loop / vbvar_loop_drive: phase margin, deg | >= 45 | 64.9 / 57.7 | 71.9 / 51.6 | 86.4 / 59.2 | 88.9 / 87.9 |

Mismatch, ten fixed-seed samples at tt (quadrature_mismatch, -94 to -86 deg): q_phase_deg from
-93.7 to -85.97 (sigma 2.4 deg), **1 of 10 outside** by 0.03 deg; every sample locks within the
record. Runs with mismatch on in one block at a time put nearly all of this spread in the cores'
own devices (doc/failures.md). `make quad` gives 12 of 150 samples outside the row at tt
(VTUNE 0.2, 0.4 and 0.6 V, sigma 2.2 to 2.4 deg) and none of ten at slow_hot (record in
doc/design_review.rst). The planted circuit fault (tests/faults/buf_header_detector_gate.patch)
is caught by pd_current, and the planted layout fault (tests/faults/layout_substrate_tie_net.patch)
by LVS.

The drawn core (`signoff run signoff/qvco_cores.toml`) is DRC clean and LVS matched, 440 x 379 um
with 3.49 pF of wiring and 251 MOS fingers. On its extracted netlist the cores bench at tt, VTUNE
0.6 V gives -89.9 deg (row -91 to -89, extracted), 3.26 GHz and a 9.9 MHz lock range. The
schematic stands in for that wiring with 350 fF on each tank node. The macro's rows are judged on
the schematic core (see `layout_in_macro` in `signoff/pending`). Not yet measured: t_ready_ns and
q_phase_ready_deg (they come with the sequencer), the model's figures and the logic's figures.
Every unmet row and every part not built is in `signoff/pending` with its reason.

CI (`.ci/run` on a clean clone with an empty HOME) took 1018 s of wall time on 8 cores for commit
9475d35 and gave the figures above. `make check` runs the two configurations side by side; the
drawn core's cores bench on its extracted netlist takes about 7 minutes of it. A wake run is 3 to 5
minutes of one ngspice thread. CI's wall time is printed at the end of `.ci/run`.

![drawn core](doc/qvco_cores_layout.png)

## Commands

    make wake CORNER=tt     # the wake bench at one corner, nominal devices
    make check              # the test command: tests, the drawn core, then signoff run on each configuration

Also: `make quad` (50 mismatch samples at tt at VTUNE 0.2, 0.4 and 0.6 V, ten at slow_hot),
`make tune`, `make pd`, `make vtune` (the coupled cores at VTUNE 0.1 to 1.1 V at four corners),
`make dfda` (one core's frequency against its swing), `make crossings` (each block's bench at the
crossings of the specification's ranges), `make directed` (one core's common-source second
harmonic), `make layout` (build/layout/qvco_cores.gds), `make test` (pytest only).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine (`signoff
help`). It judges what the project builds against the locked limits, `signoff/qvco.limits.toml`,
a copy of the specification's limits that is never edited. Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (`signoff/pending`), and that is where this project stands.

`signoff/qvco.toml` (kind models) holds every locked row and the project's own rows on the macro;
`signoff/qvco_cores.toml` (kind analog) holds the drawn core: DRC, LVS, extraction and one row on
the extracted core. `benches/blocks.toml` runs the block benches outside sign-off.

`.ci/run` installs what the project uses, prints the pending list, and runs `make check`, which
fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

`ip/` circuits, one block a file; `benches/` ngspice decks and the block-bench configuration;
`layout/` the core's KLayout script; `qvco/` Python: the zero-crossing phase measurement
(`phase.py`, product code) and the post scripts of the wake and cores benches; `tests/` pytest
tests, their inputs in `tests/cases/` (written by `tests/cases/make_cases.py`) and the planted
faults in `tests/faults/`; `signoff/` the sign-off configurations, the locked limits and the
pending list; `doc/` the design review table (`design_review.rst`), the design failures
(`failures.md`) and a picture of the drawn core.
