# stopstart_qvco

stopstart_qvco is a power-gated quadrature LO macro on IHP SG13G2 (sg13_lv MOS, 1.2 V) for a
concurrent dual-band 802.11n receiver: at 3.143 GHz it puts the 2.44 and 5.25 GHz bands on IFs of
0.703 and 2.107 GHz. Two NMOS LC cores are coupled through their common-source second harmonics,
each into a common-gate device in the other's tail path, which holds them 90 degrees apart. The macro wakes from
power-down to locked quadrature, I leading Q, in tens of nanoseconds: it seeds both cores itself,
and the order of the two seed edges sets Q lagging I.

The circuits are transistor level. The core is drawn (`layout/qvco_cores.py`), signed off on its
own, and the macro's rows are judged on its extracted netlist with the other blocks' schematics.
The wake-up sequencer (`rtl/qvco_seq.sv`) runs in Icarus inside the wake bench through ngspice's
d_cosim, so READY and its phase are read from the whole macro. A model of the wake time,
quadrature error and phase noise (`qvco/model.py`) takes its parameters from block simulations
at the same corner. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 CLK, RST_N, ENABLE -> qvco_seq (rtl/qvco_seq.sv, d_cosim) -> BIAS_EN, FAST, CORE_EN; READY, FAULT
        |                                 ^ TRIP (two-flop synchroniser)
 IREF -> qvco_bias --NB_TAIL, NB_BUF, NB_DET, VB_VAR--> qvco_cores <- VTUNE
                        CORE_EN -> qvco_seed --SEED_I, SEED_Q (T/4 later)--> |  tanks IP_T IN_T QP_T QN_T
                                   tank_inductor x4 (1.5 nH, Q 10, off the core) -+
              IP_T.. -> qvco_buf x4 -> IP IN QP QN -> mixer switching quads (bench, benches/mixer_quad.sp)
                                       QP QN (IP IN as dummy) -> qvco_det -> TRIP
```

| block | file | job |
|---|---|---|
| qvco_bias | ip/qvco_bias.sp | 50 uA reference into unit diodes; one filtered tail bias line for both cores, held stiff by FAST-gated wide diodes until about 10 ns after the CORE_EN edge; buffer and detector biases; VB_VAR (0.91 to 0.94 V) from a compensated flipped voltage follower with a drive phase for the wake-up charge; all outputs to VSS in power-down |
| qvco_cores | ip/qvco_cores.sp | one core subcircuit instantiated twice: cross-coupled pair (four devices a side), about 1.65 mA tail at L = 1 um behind a CORE_EN switch, a common-gate device between the pair's common-source node and the tail whose source (INJ) takes the other core's second harmonic through Cc 3 pF, a 0.19 mA keeper on the common-source node, PMOS varactors in three bias groups a side (wells on VDD, taps 0.25 V apart from a 1 kohm rppd string), their nodes tied to the taps until CORE_EN, per-core tuning filter, seed caps on all four tank nodes (the N ones on idle copies of the seed driver) |
| tank_inductor | ip/tank_inductor.sp | 1.5 nH with 2.96 ohm (Q 10 at 3.143 GHz): the only ideal L and R |
| qvco_seed | ip/qvco_seed.sp | seed edges from CORE_EN; SEED_Q an RC delay of kit passives after SEED_I |
| qvco_buf | ip/qvco_buf.sp | NMOS source follower per phase, 1.2 mA sink, PMOS header for power-down |
| qvco_det | ip/qvco_det.sp | AC-coupled peak rectifier on Q (dummy on I), replica threshold, comparator, blanking timer, TRIP |
| qvco_seq | rtl/qvco_seq.sv | wake-up sequencer on the 40 MHz clock: BIAS_EN and FAST follow ENABLE, CORE_EN at the next edge, READY from the synchronised TRIP two edges or more after CORE_EN, one reseed and then FAULT when no TRIP comes within six edges |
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
| TRIP | out | logic; high when the Q swing at the buffer outputs exceeds about 0.44 Vppd; held low until about 35 ns after the detector's bias (NB_DET) rises, which lags ENABLE |
| CLK | in (qvco_seq) | 40 MHz |
| RST_N | in (qvco_seq) | asynchronous, active low; released on CLK by the host's reset synchroniser |
| ENABLE | in (qvco_seq) | from a register on CLK, arriving at most 15 ns after the rising edge |
| READY | out (qvco_seq) | high once TRIP, through two flops, has held two edges or more after CORE_EN |
| FAULT | out (qvco_seq) | high after a reseed that brought no TRIP either |

## Results

Figures from `signoff run signoff/qvco.toml` on the circuits of commit 7ed57b9 (a run in the
working copy on 8 cores): every locked row and project row at the four corners, the ten
fixed-seed mismatch samples at tt, and ten at fast_hot. They are **extracted**: the drawn core's
extracted netlist (Magic, capacitance only) with the tank inductors re-attached and the other blocks' schematics,
with estimated loads on the wires between blocks. The sequencer (rtl/qvco_seq.sv) runs inside the
wake bench through d_cosim and times BIAS_EN, FAST and CORE_EN; the wake bench runs at VTUNE 0.6 V
with ENABLE 2 ns after a clock edge unless a row says otherwise. Figures marked **model** come from
the model bench (qvco/model.py). The datasheet (doc/datasheet.md) is generated from the same run.

| row | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| wake_time: t_ready_ns | <= 150 | 73.1 | 98.1 | 98.1 | 73.1 |
| wake_phase: q_phase_ready_deg | -95 .. -85 | -90.2 | -90.1 | -90.3 | -90.1 |
| function_typical / function_corners: t_locked_ns | <= 150 | 26.4 | 35.1 | 40.7 | 35.2 |
| wake_late_enable: t_locked_ns, ENABLE 15 ns after the edge | <= 150 | 13.7 | 21.7 | 28.1 | 20.0 |
| wake_vtune_ends: t_locked_ns at VTUNE 0.1 / 1.1 V | <= 150 | 28.6 / 25.8 | 33.1 / 32.3 | 36.8 / 35.9 | 33.9 / 29.7 |
| quadrature: q_phase_deg (settled) | -94 .. -86 | -90.2 | -90.1 | -90.3 | -90.2 |
| quadrature_vtune_ends: q_phase_deg at VTUNE 0.1 / 1.1 V | -94 .. -86 | -90.1 / -90.2 | -90.0 / -90.2 | -90.1 / -90.3 | -90.1 / -90.3 |
| swing_i / swing_q: Vppd at the switch gates | >= 0.6 | 1.08 / 1.08 | 1.06 / 1.06 | 0.80 / 0.80 | 1.06 / 1.06 |
| active_current: idd_ma | <= 16 (tt) | 9.32 | | | |
| tuning_low: f_min_ghz (VTUNE 0.1 V); goal <= 2.957 | <= 3.0487 | 2.908 | 2.894 | 2.857 | 2.931 |
| tuning_high: f_max_ghz (VTUNE 1.1 V); goal >= 3.334 | >= 3.2373 | 3.522 | 3.416 | 3.413 | 3.635 |
| pd_current: idd_ua | <= 2 | 0.029 | 0.0008 | 0.056 | 1.118 |
| model_agreement: wake_err_pct (**model**) | <= 20 (tt) | 4.06 | | | |
| logic_bench / logic_reset: failures, unknown outputs | 0 / 0 | 0 / 0 | | | |
| logic_setup_slack / logic_hold_slack: ns, slow and fast corners, 5% derate | >= 0 | 0.224 / 0.099 | | | |
| logic_routed: violations | 0 | 0 | | | |
| phase_noise (stretch): dBc/Hz at 1 MHz (**model**, Leeson) | <= -110 | -114.5 | | | |
| wake_time_80 (stretch): t_ready_ns | <= 80 | 73.1 | **98.1** | **98.1** | 73.1 |
| device_stress: vstress_v (VTUNE 0.6 and 0.1 V) | <= 1.5 | 1.20 | 1.08 | 1.08 | 1.32 |
| seed_phase: seed_phase_deg | -135 .. -45 | -95.6 | -130.7 | -119.8 | -68.3 |
| freq_at_lock: freq_err_lock_pct | <= 0.5 | **1.13** | 0.40 | 0.45 | **1.27** |
| cores_quadrature: cores q_phase_deg, VTUNE 0.1 / 0.5 / 1.1 V | -91 .. -89 | -90.1 / -90.1 / -90.2 | -90.0 / -90.1 / -90.2 | -90.1 / -90.2 / -90.3 | -90.1 / -90.2 / -90.3 |
| cores_drift: deg, VTUNE 0.1 / 0.5 / 1.1 V | -1 .. 1 | 0.00 / 0.00 / 0.00 | 0.00 / 0.01 / 0.00 | 0.01 / 0.03 / 0.00 | -0.01 / -0.03 / 0.00 |
| cores_lock_range: MHz, VTUNE 0.1 / 0.5 / 1.1 V | >= 10 | 23.9 / 18.0 / 26.7 | 24.9 / 21.9 / 30.4 | 14.7 / 14.3 / 21.0 | 18.6 / 12.9 / 19.5 |
| det_threshold: trip_static_vppd | 0.28 .. 0.57 | 0.441 | 0.435 | 0.440 | 0.451 |
| vbvar_loop / vbvar_loop_drive: phase margin, deg | >= 45 | 64.9 / 57.7 | 71.9 / 51.6 | 86.4 / 59.2 | 88.9 / 87.9 |
| model_wake_time: wake_model_ns, CORE_EN to TRIP (**model**) | <= 77 (tt) | 20.4 | | | |

READY rises at the third clock edge (73.1 ns after ENABLE) at tt and fast_hot, and at the fourth
(98.1 ns) at slow_cold and slow_hot, where TRIP comes just after the second edge. The det bench
holds the detector, and the vbloop bench the bias block with a bench model of the cores'
varactor-bias network, so their figures are schematic. The tuning goals (3% to spare at both ends)
hold at every corner.

Mismatch, ten fixed-seed samples at tt: q_phase_deg from -92.3 to -89.1 deg (quadrature_mismatch,
-94 to -86; mean -90.9 deg, sigma 1.0 deg), q_phase_ready_deg from -92.3 to -89.2 deg
(wake_phase_mismatch, -95 to -85) and t_ready_ns 73.07 to 73.08 ns (wake_time_mismatch), none
outside. Ten at fast_hot, where the coupling is weakest: q_phase_deg from -93.1 to -88.2 deg
(quadrature_mismatch_fast_hot; mean -91.1 deg, sigma 1.5 deg) and q_phase_ready_deg from -92.9 to
-88.0 deg (wake_phase_mismatch_fast_hot), none outside. `make quad`'s runs on the same circuits
(doc/design_review.rst) put 19 of 20 samples at fast_hot and at ff, 1.32 V, -40 C within -93.5
to -87.3 deg, and sample 19 outside both rows there (-83.2 and -83.0 deg settled, -82.9 deg at
READY); ten samples at slow_hot settle at -93.5 to -88.7 deg and 20 at tt at -92.3 to -86.6 deg.
The target's 50 samples at each of three VTUNE points at tt were not run on these circuits. Both
are listed as quadrature_yield in `signoff/pending`.

The model puts the CORE_EN-to-TRIP time at 20.4 ns at tt against the transistors' 21.3 ns
(wake_err_pct 4.06). The detector's blanking sets it: growth from the seed to the threshold and
the detector's delay take 4.1 ns of it. On a second transistor run whose blanking has ended before
CORE_EN the growth alone takes 4.6 ns against the model's 4.1 ns (growth_err_pct 12.2, printed,
no row). The model's quadrature sigma (1.2 deg at an 18.4 MHz lock range) takes each core's
small-signal resonance only and leaves out the tail current's spread through the varactors.

Four planted faults are each caught by the check named: tests/faults/buf_header_detector_gate.patch
by pd_current, tests/faults/det_blanking_cap_width.patch (the detector's blanking cap ten times too
large, which moves the model's wake time) by model_wake_time, tests/faults/logic_ready_raw_trip.patch
(READY from the raw TRIP) by logic_bench, and tests/faults/layout_substrate_tie_net.patch by the
drawn core's LVS.

The drawn core (`signoff run signoff/qvco_cores.toml`) is DRC clean and LVS matched, 320.1 x
268.4 um: a cross-quad of pairs, tails and common-gate devices at the centre, each core's P-side
varactor groups and MIMs in one half-cell and its N side on the diagonal, core Q the mirror image
of core I. `make layout-report` prints its wiring against the budgets: 97 fF on each tank node
(budget 120) and 32 to 38 fF on each varactor node (budget 40) are met, while the common-source
nodes (81 fF), INJ (69 fF) and the tail gates (42 fF) miss their 40 fF, listed as cores_wiring.
On its own bench at tt, VTUNE 0.6 V, it settles at -90.14 deg (CI run of 70daaf6) and has an 18.0 MHz
lock range (cores bench run of e51f409); that row
stays listed while its bench holds the undrawn seed. Every unmet row and every part not built is
in `signoff/pending` with its reason.

CI (`.ci/run`) on a clean clone of commit 74d82aa, with an empty HOME, took 3776 s of wall time on
8 cores and 416.2 CPU-minutes of its runs: wake 296 (36 runs, of which the ten fast_hot samples
take about 70), cores 69, tune 29, model 20 (with its fault), the planted faults 12, det 8 and the
rest under 3 minutes each (`.ci/run` prints the breakdown). Its values.csv equals that of the
working-copy run of 7ed57b9 above. This is over the 30 minutes aimed at and over the 200
CPU-minutes that a 2-core machine can finish inside CI's two hours, listed as cpu_budget. A wake
run on the extracted core takes about 8 minutes of one ngspice thread when eight run at once.

![drawn core](doc/qvco_cores_layout.png)

## Commands

    make wake CORNER=tt     # the wake bench at one corner, nominal devices, sequencer co-simulated
    make model CORNER=tt    # the model bench: block simulations, the model's figures, the transistors' wake
    make datasheet          # doc/datasheet.md and its plots from build/signoff/qvco (RUNS=, COMMIT=, SCHEMATIC=)
    make check              # the test command: tests, the drawn core, then signoff run on each configuration

Also: `make quad` (50 mismatch samples at tt at VTUNE 0.2, 0.4 and 0.6 V, ten at slow_hot, 20 at
fast_hot and 20 at ff, 1.32 V, -40 C, on the extracted core),
`make seq` (the sequencer's testbench and reset test in Icarus), `make flow` (the sequencer through
the OpenROAD flow, timed at the slow and fast corners), `make tunecurve` (frequency against VTUNE
on the extracted core at four corners, for the datasheet, about 32 CPU-minutes),
`make tune`, `make pd`, `make vtune` (the coupled cores at VTUNE 0.1 to 1.1 V at four corners),
`make dfda` (one core's frequency against its swing), `make crossings` (each block's bench at the
crossings of the specification's ranges), `make directed` (one core's common-source second
harmonic), `make layout` (build/layout/qvco_cores.gds), `make layout-report` (the drawn core's wiring, twins and couplings against their budgets), `make test` (pytest only).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine (`signoff
help`). It judges what the project builds against the locked limits, `signoff/qvco.limits.toml`,
a copy of the specification's limits that is never edited. Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (`signoff/pending`), and that is where this project stands.

`signoff/qvco.toml` (kind models) holds every locked row and the project's own rows on the macro,
simulated with the drawn core's extracted netlist (its layout key) and the other blocks'
schematics; `signoff/qvco_cores.toml` (kind analog) holds the drawn core: DRC, LVS, extraction and
one row on the extracted core. Both need build/layout/qvco_cores.gds, which `make check` and the
bench targets draw first. `benches/blocks.toml` runs the block benches outside sign-off.

`.ci/run` installs what the project uses, prints the pending list, runs `make check`, which
fails on SIGNOFF FAIL or ERROR, and prints the CPU time of the runs by bench and in all. The
model, seq and flow benches are command benches; seq and flow run once, with no corner.

## Layout of the repository

`ip/` circuits, one block a file; `benches/` ngspice decks and the block-bench configuration;
`layout/` the core's KLayout script; `rtl/` the sequencer, its testbench, reset test and
behavioural macro; `flow/` the sequencer's OpenROAD configuration, SDC and script; `qvco/` Python:
the zero-crossing phase measurement (`phase.py`, product code), the post scripts of the wake and
cores benches, the model (`model.py`) and the datasheet generator (`datasheet.py`); `tests/` pytest
tests, their inputs in `tests/cases/` (written by `tests/cases/make_cases.py`) and the planted
faults in `tests/faults/`; `signoff/` the sign-off configurations, the locked limits and the
pending list; `doc/` the datasheet (generated, with its plots), the design review table
(`design_review.rst`), the design failures (`failures.md`) and a picture of the drawn core.
