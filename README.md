# stopstart_qvco

stopstart_qvco is a power-gated quadrature LO macro on IHP SG13G2 (sg13_lv MOS, 1.2 V) for a
concurrent dual-band 802.11n receiver: at 3.143 GHz it puts the 2.44 and 5.25 GHz bands on IFs of
0.703 and 2.107 GHz. Two NMOS LC cores are coupled through their common-source second harmonics,
each into the other's tail gate, which holds them 90 degrees apart. The macro wakes from
power-down to locked quadrature, I leading Q, in tens of nanoseconds: it seeds both cores itself,
and the order of the two seed edges sets Q lagging I.

The circuits are transistor level. The core is drawn (`layout/qvco_cores.py`) and signed off on
its own; the macro's rows are judged on the schematic. The sequencer, the model and the datasheet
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
| qvco | ip/qvco.sp | top level, with estimated wire loads (kit cparasitic) |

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
signoff/qvco.toml` on the circuits of this commit (every locked row and project row at the four
corners, the ten fixed-seed mismatch samples at tt). The wake bench runs at VTUNE 0.6 V with
ENABLE 2 ns after a clock edge and CORE_EN on the next edge, unless a row says otherwise.

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| function_typical / function_corners: t_locked_ns | <= 150 | 25.7 | 37.5 | 40.7 | 56.9 |
| wake_late_enable: t_locked_ns, ENABLE 15 ns after the edge | <= 150 | 19.9 | 34.6 | 38.1 | 44.1 |
| wake_vtune_ends: t_locked_ns at VTUNE 0.1 / 1.1 V | <= 150 | 31.2 / 25.7 | 37.6 / 37.5 | 38.3 / 39.7 | 45.2 / 49.6 |
| quadrature: q_phase_deg (settled) | -94 .. -86 | -89.3 | -89.1 | -89.3 | -88.5 |
| quadrature_vtune_ends: q_phase_deg at VTUNE 0.1 / 1.1 V | -94 .. -86 | -89.6 / -89.3 | -89.6 / -89.4 | -89.4 / -89.3 | -89.7 / -88.5 |
| swing_i / swing_q: Vppd at the switch gates | >= 0.6 | 1.28 / 1.28 | 1.22 / 1.22 | 1.03 / 1.03 | 1.27 / 1.27 |
| active_current: idd_ma | <= 16 (tt) | 9.96 | 8.74 | 8.43 | 10.93 |
| tuning_low: f_min_ghz (VTUNE 0.1 V) | <= 3.0487 | 2.915 | 2.873 | 2.843 | 2.961 |
| tuning_high: f_max_ghz (VTUNE 1.1 V) | >= 3.2373 | 3.422 | 3.302 | 3.298 | 3.544 |
| pd_current: idd_ua | <= 2 | 0.029 | 0.0004 | 0.055 | 1.143 |
| device_stress: vstress_v (VTUNE 0.6 and 0.1 V; 1.20 V at 1.1 V, slow_cold) | <= 1.5 | 1.20 | 1.08 | 1.08 | 1.32 |
| seed_phase: seed_phase_deg | -135 .. -45 | -91.9 | -126.2 | -115.8 | -68.3 |
| freq_at_lock: freq_err_lock_pct | <= 0.5 | **1.35** | 0.06 | 0.41 | 0.07 |
| cores_quadrature: cores q_phase_deg, VTUNE 0.1 / 0.5 / 1.1 V | -91 .. -89 | -89.7 / -89.8 / -89.7 | -89.8 / -89.9 / -89.8 | -89.6 / -89.9 / -89.8 | -89.8 / -89.5 / -89.6 |
| cores_lock_range: MHz, VTUNE 0.1 / 0.5 / 1.1 V | >= 10 | 12.6 / 13.3 / 14.3 | 16.2 / 18.5 / 18.6 | 10.1 / 12.3 / 14.1 | **9.0 / 8.1 / 9.4** |
| det_threshold: trip_static_vppd | 0.28 .. 0.57 | 0.441 | 0.435 | 0.440 | 0.451 |
| vbvar_loop / vbvar_loop_drive: phase margin, deg | >= 45 | 64.9 / 57.6 | 71.8 / 51.6 | 86.6 / 59.3 | 88.7 / 87.8 |

Mismatch, ten fixed-seed samples at tt (quadrature_mismatch, -94 to -86 deg): q_phase_deg from
-95.5 to -85.0 (sigma 3.4 deg), **5 of 10 outside**; two of them are not locked within the
130 ns record. The cores alone give sigma 1.16 deg over ten samples (benches/cores.sp), so most
of the macro's spread comes from outside the cores and is not yet broken down. The planted circuit fault
(tests/faults/buf_header_detector_gate.patch) is caught by pd_current (10.2 uA at fast_hot), and
the planted layout fault (tests/faults/layout_substrate_tie_net.patch) by LVS.

The drawn core (`signoff run signoff/qvco_cores.toml`) is DRC clean and LVS matched, 457 x 343 um
with 3.2 pF of wiring. On its extracted netlist the cores bench at tt, VTUNE 0.6 V gives
-86.1 deg (row -91 to -89), 3.04 GHz and a 10.3 MHz lock range: about 47 fF of wiring couples
core I to core Q where their devices sit side by side, and the wiring lowers the frequency by 6
to 9% (the fixed MIM is sized for the schematic). The macro's rows are therefore judged on the
schematic core. Not yet measured: t_ready_ns and q_phase_ready_deg (they come with the
sequencer), the model's figures and the logic's figures. Every unmet row and every part not built
is in `signoff/pending` with its reason.

CI (`.ci/run` on a clean clone with an empty HOME) took 1601 s of wall time on 8 cores for commit
7ca5899 and gave the same figures as the table above. `make check` runs the two configurations side
by side. The drawn core's cores bench on its extracted netlist takes about 19 minutes of it. A wake
run is 3 to 5 minutes of one ngspice thread on the schematic, and three to five times that on the
extracted core. CI's wall time is printed at the end of `.ci/run`.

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
