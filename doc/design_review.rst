Design review: findings and their coverage
==========================================

The first table's figures are those of the first transistor-level macro (commit f1c9b3c), whose
cores were rebuilt since; its directed ``coupling`` runs are superseded by the cores bench
(benches/cores.sp), and the second table gives the coverage of the macro as it stands.

The plan of record was reviewed before design work by readings that had no part in it (first
round: R1 to R9) and by a second reading of the plan and the specification (case E1). Each row
gives the failing case, its severity, the fix taken, and the test or run that covers it, with
what that run showed or that it has not been run yet. Runs are schematic ngspice runs through
``signoff sim`` (at tt unless named); "directed" runs are the benches of
``benches/directed.toml`` (``make directed``).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and its state
   * - R1
     - blocker
     - Amplitude taken as (4/pi) I Rp; for an NMOS-only core it is (2/pi) I_tail Rp_diff, so a 2 mA,
       300 ohm core gives 0.57 Vppd after the buffer, under the 0.6 V limit.
     - 1.5 nH halves of Q 10 (Rp set by the inductor); tail current set for about 1.4 Vppd at the
       tank, below the coupling's null (R4), not for the plan's 3 mA; buffer gain 0.75.
     - wake at tt: swing_i, swing_q at the mixer switch gates (see README); the detector bench
       (benches/det.sp) prints its threshold (0.86 to 0.89 Vppd at the buffer outputs over the
       four corners). Corner runs of wake: in signoff run (CI).
   * - R2
     - blocker
     - Tail gate clamped until CORE_EN and charged from 50 uA: the tail current arrives after the
       seed has decayed.
     - Tail gates biased from BIAS_EN on; a series switch at each tail's source on CORE_EN; the seed
       fires from the same edge. Two more faults of the same kind were found on transistors and
       fixed: the floating common-source node pumped above VDD through Cc, and its fall at
       CORE_EN pulling the other tail's gate down (keeper unit, kick-cancel Ck, R_b 300 ohm; see
       doc/failures.md).
     - wake prints tail_gate_err_pct (tail gate at the CORE_EN edge against its settled value) and
       seed_skew_ps (seed edge against the tail switch gates). The mismatch rows
       (wake_phase_mismatch, quadrature_mismatch) run in CI with the co-simulated sequencer.
   * - R3
     - blocker
     - FAST shorted the coupling path for 25 ns after the seed; free-running I/Q mismatch then flips
       the sense.
     - FAST acts only on the bias block's filter; the coupling network is live from CORE_EN. The
       bias keeps its low-impedance drive about 3.5 ns after FAST falls, inside its own block, to
       absorb the CORE_EN kick; the coupling path is never shorted.
     - Directed run ``coupling`` with 3 fF and 10 fF on each of core Q's tank nodes (about 2.9 and
       9.7 MHz lower free-running frequency): the sense holds, Q lagging I by 96.7 and 116.7 deg
       (see R5).
   * - R4
     - blocker (settled on transistors)
     - The common-source second harmonic's phase against the |v| peaks flips as the pair enters
       triode; near the null the coupling vanishes, and on one side 0/180 deg is stable.
     - Shown on transistors: one core's CS second harmonic (directed ``cs2f``, core Q at rest) is
       14, 32, 38, 30 and 7 mV at 0.67, 1.13, 1.50, 1.80 and 2.19 Vppd of tank swing, its phase
       against the |v| peaks -35 to -25 deg up to 1.8 Vppd and turning (-77 deg) at 2.19 Vppd;
       with the planned 3 mA tail (2.2 to 2.9 Vppd) the cores went to 180 deg. The tail is set
       for about 1.4 Vppd at tt, near the strongest second harmonic, on the -90 deg side.
       Found on transistors and open: where the varactors sit at the knee of their C-V
       (VB_VAR - VTUNE about 0.4 to 0.55 V) the cores leave -90 deg (doc/failures.md).
     - Directed ``coupling`` with the Q seed at T/16 (20 ps) and 7T/16 (135 ps): -90.13 and
       -90.10 deg at 130 ns, within 5 deg from 23.0 and 26.4 ns after CORE_EN. With VTUNE at
       0.35 V: -2.2 deg (lost). The wake bench covers the four corners in CI: fast_hot is lost
       there (the knee).
   * - R5
     - major
     - Lock range of 3x the 3-sigma mismatch gives about 10 deg; the pair and varactors need
       separate instances.
     - Pair as four instances a side, varactors as five L = 0.5 um instances a side.
     - Directed ``coupling`` with 3 fF and 10 fF on core Q's tank nodes (about 2.9 and 9.7 MHz):
       settled at -96.7 and -116.7 deg, so df_L is about 12 to 13 MHz from sin(2d) = df/df_L. The
       plan asks for df_L >= 11.5 x the 3-sigma core mismatch (about 45 MHz at sigma(df/f) =
       0.04%): **not met**. The mismatch run (quadrature_mismatch, CI) shows the cost: -97.5 to
       -85.1 deg over ten samples, sigma 3.95 deg, 4 outside the row. Listed open.
   * - R6
     - major
     - READY from the amplitude trip alone rose before lock ended.
     - READY = synchronised TRIP and at least two clock edges after CORE_EN: a rule for the
       sequencer.
     - rtl/qvco_seq.sv runs in the wake bench through d_cosim: READY at edge 3 (73.1 ns after
       ENABLE) at tt and fast_hot, at edge 4 (98.1 ns) at slow_cold and slow_hot, where TRIP comes
       just after edge 2; q_phase_ready_deg -87.4 to -89.7 deg at the four corners and -87.2 to
       -92.8 deg over the ten samples at tt (``signoff sim`` runs of the wake bench, extracted
       core, before the CI run). The self-checking sequencer bench covers an early TRIP (logic_bench).
   * - R7
     - major
     - The tank peaks at VDD + A: varactor oxide and seed device over 1.5 V at fast_hot.
     - Varactors coupled through cap_cmim with source, drain and well at VB_VAR; the seed coupled
       through a cap_cmim.
     - wake prints vstress_v, the project's row device_stress (max 1.5 V): peak VGS, VGD and VDS
       of the devices on nodes that leave the rails (pair, varactors, buffer followers) and VDD.
       It does not count gate-to-bulk or junction voltages: the tank node rises to about 1.7 V over
       the substrate at fast_hot, across the gate oxide only where a channel under the gate
       shields it (the pair device that is on, the follower). Written here so that it is not
       read as covered.
   * - R8
     - major
     - A 0.55 V LO common mode cannot bias a Gilbert quad.
     - The mixer gate load is AC-coupled (0.5 pF cap_cmim); the planned 0.8 V gate bias left the
       quad's sources at 0.11 V on this kit, so the bench load biases the gates from a replica
       (0.30 V plus one switch's VGS).
     - benches/buf.sp prints quad_src_v (0.38 to 0.41 V) and quad_sink_vds_v (0.32 to 0.33 V) at
       the four corners (limit 0.25 V).
   * - R9
     - minor
     - Bias nets charged from 50 uA cannot settle to 1% in 20 ns at slow_cold.
     - FAST pre-charges NB_TAIL and NB_BUF through wide FAST-gated diodes (24 and 12 units) and
       drives VB_VAR through a flipped voltage follower.
     - benches/bias.sp: tails and NB_* settle by 11 to 12 ns at all corners; VB_VAR misses 1% at
       25 ns (-1.0% tt, -2.4 to -5.4% at the hot corners). wake prints tail_gate_err_pct.
       Listed open for VB_VAR.
   * - E1
     - major
     - ENABLE late in the cycle (15 ns after an edge, still synchronous): CORE_EN at the next edge
       leaves the bias 10 ns to settle, not 20.
     - The bias settles its tails and NB_* within about 12 ns at every corner (benches/bias.sp,
       helped by FAST's wide diodes), so CORE_EN stays on the first edge and the 80 ns stretch
       stays open; VB_VAR's slower settling moves only the common frequency. The sequencer's
       description keeps the rule (CORE_EN on the first edge after ENABLE, FAST until then).
     - The project's row wake_late_enable (the wake bench with ENABLE 15 ns after the edge, at every
       corner): locked 25.0, 46.4 and 49.8 ns after ENABLE at tt, slow_cold and slow_hot, with the
       tail gate 4.1 to 5.0% low at the CORE_EN edge; not locked at fast_hot, where the nominal
       wake fails too (the varactor C-V knee, doc/failures.md). Listed in signoff/pending.

Second review: the landed macro, and the revised plan
-----------------------------------------------------

A reading of the landed macro with simulations (S1 to S8) and a reading of the revised plan by
hand (T1 to T5). The figures in the last column are schematic runs through ``signoff sim``;
``cores`` is benches/cores.sp (the two cores with their tanks, both tails from one bench
reference, a 3 fF offset on core Q for the lock range), ``core1`` is benches/core1.sp (one core),
and the sign-off rows are those of signoff/qvco.toml, whose CI figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and its state
   * - S1
     - blocker
     - Quadrature lost wherever one core's df/dA is positive (VTUNE 0.35 to 0.5 V at tt,
       fast_hot at 0.6 V).
     - One core subcircuit instantiated twice; three varactor bias groups a side from a 1 kohm
       rppd string 0.25 V apart below VB_VAR; n-wells on VDD; varactors at L = 1 um, two
       instances a group; Cc 3 pF.
     - ``make dfda``: one core's df/dA from -62 to +2 MHz/Vppd over VTUNE 0.1 to 1.0 V at tt and
       -2.6 MHz/Vppd at VTUNE 0.1 V at fast_hot (core1). Rows cores_quadrature and cores_drift at
       VTUNE 0.1, 0.5 and 1.1 V at every corner; ``make vtune`` for the whole range.
   * - S2
     - blocker
     - The coupling alone gives about 2 MHz of lock range; mismatch spread the phase with sigma
       2 to 4.5 deg.
     - Tail 2 mA at L = 1 um (3.9 times the area), varactors at L = 1 um, the string in 2 um wide
       rppd, Cc 3 pF. The common-source nodes are held near 0.7 V by a 0.2 mA keeper, and the bias
       drive phase lasts about 10 ns past the CORE_EN edge, so that the edge's pull through Cc is
       restored at either ENABLE timing.
     - Cores at tt, VTUNE 0.6 V, ten fixed-seed samples: -91.5 to -88.1 deg, sigma 1.16 deg.
       The whole macro (quadrature_mismatch, ten wake samples): -95.5 to -85.0 deg, sigma 3.4 deg,
       5 of 10 outside the row; the split runs then found the bias block's two tail lines (see
       "One tail line for both cores"). With one tail line and the drawn core's wiring in the
       schematic: -93.7 to -86.0 deg, sigma 2.4 deg, 1 of 10 outside by 0.03 deg, the rest being
       the cores' own. ``make quad``: 12 of 150 samples outside at tt (VTUNE 0.2, 0.4,
       0.6 V), none of ten at slow_hot (record below). On the extracted core (the macro's rows
       since the layout key): -92.7 to -87.2 deg, sigma 1.8 deg, none of CI's ten outside, so
       the row is met; ``make quad`` on it: 11 of 150 outside at tt, none of ten at slow_hot.
       The 1.1 deg aim stays open (quadrature_yield in signoff/pending).
   * - S3
     - blocker
     - The Q seed's delay was an inverter delay, half a period late at the slow corners.
     - The Q delay is an RC of rppd and cap_cmim behind identical I and Q paths; an identical seed
       cap on all four tank nodes.
     - benches/seed.sp: 57.5 to 107 ps over the four corners and 61 to 97.5 ps at the crossings
       (T/4 = 80 ps, window 40 to 119 ps). Row seed_phase: -68.3 to -126.2 deg at the four corners.
   * - S4
     - major
     - The LO sweeps 10% during wake-up.
     - The varactor nodes are tied to their taps by switches until CORE_EN, then hang on 6 kohm;
       the tuning node has its own 300 ohm and 5 pF a core.
     - Row freq_at_lock (0.5%), on the extracted core: 0.04 to 0.21% at slow_cold, slow_hot and
       fast_hot, 1.01% at tt (schematic: 0.06 to 0.41% and 1.35%),
       where the cores lock 3 ns after CORE_EN while the swing still grows and df/dA moves the
       frequency as it settles: open (three attempts in doc/failures.md). The cores alone (ideal
       VB_VAR) are within 0.2% 10 ns after CORE_EN.
   * - S5
     - major
     - The wake ran at VTUNE 0.6 V only.
     - Wake rows at both ends of the tuning range.
     - Rows wake_vtune_ends and quadrature_vtune_ends (VTUNE 0.1 and 1.1 V, every corner):
       locked 25.7 to 49.6 ns after ENABLE, settled at -88.5 to -89.7 deg.
   * - S6
     - major
     - The detector's threshold was read on a fast ramp and sat at the slow_hot swing.
     - Static threshold 0.44 Vppd; a blanking timer holds TRIP low about 35 ns after the bias
       starts.
     - benches/det.sp: 0.435 to 0.451 Vppd at the four corners, sigma 0.042 Vppd over ten
       samples. Row det_threshold (0.28 to 0.57 Vppd: three sigma from 0.15 and from 0.70 Vppd).
   * - S7
     - minor
     - The bench load drove its partner switches from a behavioural mirror; device_stress ran at
       VTUNE 0.6 V only.
     - Two real switching quads (benches/mixer_quad.sp), one per phase pair; device_stress at
       VTUNE 0.1 and 0.6 V.
     - wake, tune, pd and buf benches; row device_stress.
   * - S8
     - minor
     - The VB_VAR follower's loop stability was not shown.
     - Miller compensation; a drive-phase follower and shunt for the wake-up charge.
     - benches/vbloop.sp (Tian's method): phase margin 64.8, 71.8, 86.6 and 88.8 deg steady and
       57.6, 51.6, 59.3 and 87.8 deg in the drive phase at tt, slow_cold, slow_hot and fast_hot.
       Rows vbvar_loop and vbvar_loop_drive.
   * - T1
     - blocker
     - A df/dA bound alone does not bound the pull-in; the lock range needs a floor of 10 MHz.
     - As S1 and S2.
     - Row cores_lock_range (10 MHz) at VTUNE 0.1, 0.5 and 1.1 V at every corner: on the
       schematic 10.1 to 18.6 MHz at tt, slow_cold and slow_hot and 8.1 to 9.4 MHz at fast_hot; on
       the extracted core 6.3 to 13.8 MHz, 6 of 12 points under 10 MHz, the wiring of the
       common-source nodes and tail gates taking the difference (four attempts and the runs that
       split the wiring's share in doc/failures.md): open.
   * - T2
     - blocker
     - ENABLE late in the cycle leaves the bias too little time.
     - ENABLE arrives at most 15 ns after the edge (a line of the datasheet and an input delay of
       the sequencer's SDC, flow/constraint.sdc).
     - Row wake_late_enable at every corner; with the sequencer, t_ready_ns is 85.1 ns there at
       every corner (READY at edge 4).
   * - T3
     - blocker
     - Unequal seed elements load the cores unequally.
     - An identical 75 fF seed cap on all four tank nodes, the idle two to VSS.
     - seed_phase and the quadrature rows.
   * - T4
     - major
     - A sigma of 1.3 deg does not close the 4 deg budget.
     - Aim at 1.1 deg; tail area, lock range.
     - quadrature_mismatch in CI: sigma 2.4 deg over ten wake samples at tt on the schematic,
       nearly all from the cores (S2); 1.8 deg on the extracted core, none outside the row. The
       1.1 deg aim is not reached.
   * - T5
     - major
     - The plan's CI adds to about 220 CPU-minutes.
     - Long sweeps are make targets (vtune, dfda, quad, crossings); faults aim at the pd bench.
     - CI's wall time in the README.

One tail line for both cores
----------------------------

A mismatch run split by block (ten wake samples at tt, mismatch on in one block, ``mm_ok=0`` on
every other device) found the bias block's two tail lines -2.5 to +1.2 mV apart, which spread the
phase from -91.1 to -85.5 deg (doc/failures.md). The change: qvco_bias drives one line, NB_TAIL,
with both cores' filters, drive diodes, copies and pull-downs on it, and the top level ties it to
both cores' tail pins on the line side of each core's R_b. Its written plan was read before it
was built by a reviewer given only the specification and the plan (L1 to L6).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and its state
   * - L1
     - medium
     - The plan named no runs. With only the tails' own mismatch left (about 0.5 mV between the
       tails) and 1.7 deg/mV, the phase sigma from the tails is about 0.8 deg, and more where the
       lock range is smaller; the budget was not stated.
     - Runs below; the budget is the architecture's quadrature budget (sigma 1.1 deg from the
       cores).
     - Ten wake samples at tt, mismatch in the bias block only, both lines on one drive node:
       -89.37 to -89.20 deg (was -91.1 to -85.5). Wake at slow_cold on the one line: swing
       1.22 Vppd, -89.46 deg, lock 37.5 ns. The whole macro at tt (ten samples) before the drawn
       core's wiring was taken into the schematic: -94.2 to -85.6 deg, 2 outside the row, so the
       remaining spread is the cores' own (listed open). CI runs the four corners.
   * - L2
     - low
     - The plan called the line the AC ground of the coupling path at about 2 ohm at 2f. The MOS
       C_f is about 5 ohm as an ideal C and 22 to 28 ohm with the kit's RF model; the 2f return at
       the tail gate is the tail's own Cg and Cc, with R_b (300 ohm) between it and the line.
     - Wording only: no comment or document states the line as the coupling's AC ground.
     - Nothing to run; the coupling is unchanged (cores bench rows).
   * - L3
     - low
     - The plan gave two different time constants for the line (375 ns for R_f C_f and for
       R_f (C_f + Cc + Cg)).
     - The documents say only that the line relaxes far more slowly than the wake record.
     - Nothing to run.
   * - L4
     - low
     - The plan's 1.7 deg/mV and its spread (3.7 mV, 5.6 deg) disagree: 1.5 deg/mV.
     - doc/failures.md gives 1.5 to 1.7 deg/mV.
     - Nothing to run.
   * - L5
     - low
     - Renaming the port reaches every file that names NB_TAIL_I or NB_TAIL_Q.
     - Every file was searched: the top level, its wire loads, the bias and vbloop benches, the
       README and doc/failures.md. The drawn core keeps its two pins.
     - The bias, vbloop and wake benches in CI.
   * - L6
     - low
     - Tying the tail gates themselves (inside R_b) would sum the two 2f signals, which are 180
       deg apart in quadrature, and remove the coupling.
     - The tie is on the line side of each R_b, in the top level; each duplicated device is its
       own instance.
     - cores_quadrature and quadrature rows in CI.

The macro on the extracted core
-------------------------------

Since commit bc0d150 the macro's configuration carries the drawn core's layout key, so that every
row of signoff/qvco.toml runs on the core's extracted netlist (capacitance only) with the tank
inductors re-attached, and the top level's 350 fF tank wire estimate is gone; the cores bench
takes ``wire_c = 0`` in those rows. The wake deck's probes of the core's inner nets (tail gate,
tuning node, varactor nodes) read pins of qvco_core named as the flat extraction names them, and
``rshunt`` gives the 22 capacitor-only nets of the extraction (the rppd bodies) a DC path. Changes
from the schematic core in the CI run of 9562872 against that of 9475d35 (README):

* quadrature_mismatch is met on CI's ten samples: -92.7 to -87.2 deg, sigma 1.8 deg (was -93.7
  to -85.97, sigma 2.4 deg, 1 outside). Over the 150 samples of ``make quad`` (record below) 11
  fall outside, as on the schematic.
* cores_lock_range falls by about a third: 6.3 to 13.8 MHz, 6 of 12 points under 10 MHz. Runs
  of the schematic core with the extracted wiring added as capacitors put it on the
  common-source nodes (164 fF) and tail gates (102 fF) (doc/failures.md). Still open.
* freq_at_lock at tt is 1.01% (was 1.30%). Still open.
* tuning_high at slow_hot is 3.260 GHz against 3.2373 (0.7% margin); the lock times grow at the
  slow and fast corners (43.6 to 58.9 ns against 36.6 to 49.8 ns), all within 150 ns.

Record of ``make vtune``
------------------------

The coupled cores (benches/cores.sp) at VTUNE 0.1 to 1.1 V: settled phase of Q against I (deg),
drift between 60 to 70 ns and 90 to 100 ns after the start (deg), and lock range (MHz). One run
of ``make vtune`` with the fixed tank MIM at 27.5 um (since trimmed to 26.8 um, about 1.5% higher
in frequency). It was stopped after 33 of its 44 points to free the machine: slow_hot above
0.8 V and fast_hot were not run. CI runs VTUNE 0.1, 0.5 and 1.1 V at all four corners.

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - tt phase / drift / lock
     - slow_cold phase / drift / lock
     - slow_hot phase / drift / lock
   * - 0.1
     - -89.76 / +0.04 / 12.6
     - -89.78 / +0.01 / 16.0
     - -89.59 / +0.01 / 9.7
   * - 0.2
     - -89.76 / +0.00 / 13.3
     - -89.75 / -0.01 / 16.3
     - -89.61 / +0.01 / 10.5
   * - 0.3
     - -89.71 / +0.01 / 13.1
     - -89.71 / +0.04 / 16.5
     - -89.60 / +0.03 / 11.0
   * - 0.4
     - -89.66 / +0.11 / 13.1
     - -89.82 / +0.02 / 17.6
     - -89.74 / -0.00 / 11.6
   * - 0.5
     - -89.80 / -0.01 / 13.7
     - -89.92 / -0.01 / 18.6
     - -89.82 / +0.02 / 12.1
   * - 0.6
     - -89.88 / -0.02 / 14.2
     - -89.92 / -0.02 / 18.9
     - -89.93 / -0.01 / 12.7
   * - 0.7
     - -89.84 / -0.00 / 14.5
     - -89.94 / -0.02 / 19.4
     - -89.96 / +0.02 / 13.3
   * - 0.8
     - -89.88 / -0.00 / 15.1
     - -89.95 / -0.01 / 19.9
     - -89.99 / +0.01 / 13.9
   * - 0.9
     - -89.85 / +0.00 / 15.3
     - -89.88 / +0.00 / 19.4
     - not run
   * - 1.0
     - -89.78 / +0.00 / 14.9
     - -89.83 / -0.00 / 18.8
     - not run
   * - 1.1
     - -89.76 / -0.00 / 14.6
     - -89.83 / -0.00 / 18.7
     - not run

Record of ``make quad``
-----------------------

The two runs of ``make quad`` (the slow_hot one by hand with the target's command, after the first
had stopped the target) on the circuits of commit 9475d35 (schematic, the wake bench with ENABLE 2
ns after the edge): fifty fixed-seed samples at tt at each of three VTUNE points and ten at
slow_hot at VTUNE 0.6 V. Settled phase of Q against I in degrees; the row quadrature_mismatch asks
for -94 to -86. The first ten samples at VTUNE 0.6 V are CI's. Sample 43 at VTUNE 0.4 and 0.6 V
does not lock within the record (-83.8 and -83.9 deg); every other sample locks within 62 ns at tt
and 45 ns at slow_hot.

.. list-table::
   :header-rows: 1

   * - corner, VTUNE (V)
     - samples
     - range
     - mean
     - sigma
     - outside the row
   * - tt, 0.2
     - 50
     - -94.9 to -85.1
     - -90.1
     - 2.4
     - 4
   * - tt, 0.4
     - 50
     - -94.8 to -83.8
     - -89.5
     - 2.4
     - 5
   * - tt, 0.6
     - 50
     - -93.9 to -83.9
     - -89.5
     - 2.2
     - 3
   * - slow_hot, 0.6
     - 10
     - -92.0 to -86.4
     - -89.9
     - 1.8
     - 0

Twelve of the 150 samples at tt fall outside the row (8%), as a sigma of 2.3 deg about -89.7 deg
predicts. The architecture's budget needs 1.1 deg, so the cores' phase sensitivity to their own
mismatch must come down about twofold, through a larger lock range or better matched tanks;
quadrature_mismatch stayed open in signoff/pending on the schematic.

The run of ``make quad`` on the extracted core (commit 9562872, the layout key in the macro's
configuration), the same fixed seeds and settings. Sample 15 does not lock within the record at
any of the three VTUNE points (-81.1, -81.5 and -83.7 deg), nor does sample 19 at VTUNE 0.2 V
(-95.2 deg); every other sample locks within 45 ns at tt and 57 ns at slow_hot. The target
exited non-zero, since its tt run missed the row.

.. list-table::
   :header-rows: 1

   * - corner, VTUNE (V)
     - samples
     - range
     - mean
     - sigma
     - outside the row
   * - tt, 0.2
     - 50
     - -95.2 to -81.1
     - -89.8
     - 2.8
     - 6
   * - tt, 0.4
     - 50
     - -94.6 to -81.5
     - -89.6
     - 2.6
     - 4
   * - tt, 0.6
     - 50
     - -93.8 to -83.7
     - -89.7
     - 2.1
     - 1
   * - slow_hot, 0.6
     - 10
     - -92.6 to -87.0
     - -89.7
     - 1.6
     - 0

Eleven of the 150 samples at tt fall outside the row (7%), about as on the schematic. The ten
samples that CI draws all fall inside (-92.7 to -87.2 deg), so the row quadrature_mismatch passes
in CI, while the spread over 150 samples (sigma 2.1 to 2.8 deg) is still about twice the
architecture's 1.1 deg; the project's pending list keeps this as quadrature_yield.

The run of ``make quad``'s commands on the circuits of commit 7ed57b9 (the compact core, the tails
15% lower; folders build/quad-fast_hot, quad-fast_cold, quad-slow_hot and quad-tt20 of a working
copy), the same fixed seeds and settings: the target's runs at fast_hot, at ff, 1.32 V,
-40 C and at slow_hot, and at tt 20 samples at VTUNE 0.6 V only (``signoff sim signoff/qvco.toml
wake --corner tt --samples 20``); the target's 50 samples at each of VTUNE 0.2, 0.4 and 0.6 V were
not run on these circuits. At both fast corners sample 19 misses the rows: it settles at
-83.2 deg at fast_hot and -83.0 deg at ff, 1.32 V, -40 C (-82.9 deg at READY in both), steady
from about 50 ns, while the other 19 samples there lie within -93.5 to -87.3 deg. At tt the same
sample settles at -86.6 deg, inside the row; the slow_hot run does not draw it. Its cause is not
found. READY rises at 73.07 ns (98.07 ns at slow_hot) in every sample. The fast corners' runs
and the tt run exited non-zero, the tt run for freq_at_lock alone (listed in signoff/pending).

.. list-table::
   :header-rows: 1

   * - corner, VTUNE (V)
     - samples
     - range
     - mean
     - sigma
     - outside the row
   * - fast_hot, 0.6
     - 20
     - -93.1 to -83.2
     - -90.4
     - 2.3
     - 1
   * - ff, 1.32 V, -40 C, 0.6
     - 20
     - -93.5 to -83.0
     - -90.6
     - 2.5
     - 1
   * - slow_hot, 0.6
     - 10
     - -93.5 to -88.7
     - -91.0
     - 1.4
     - 0
   * - tt, 0.6
     - 20
     - -92.3 to -86.6
     - -90.4
     - 1.3
     - 0

Third review: the drawn core, its coupling and its yield
--------------------------------------------------------

The third reading of the macro (its first drawn core and the extracted macro) found U1 to U7, and
the review of its revision V1 to V5. This section covers U1 to U3, U7 and V1 to V4; U4 to U6 and
V5 (the frequency at READY, the seed drawn, CI's CPU time) are not built yet and stay in
signoff/pending. Figures marked "schematic" are cores bench runs of benches/compact.toml, which
puts the compact core's wiring budget on the schematic as kit ``cparasitic`` elements (40 fF on
each CS node, tail gate, INJ and varactor node, 100 fF on each tank node); the others are runs
on the extracted core of the present drawing (commit e51f409) through signoff/qvco_cores.toml
or signoff/qvco.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and its state
   * - U1
     - major
     - The channel-routed core (440 x 379 um, 3.49 pF of wiring) put 164 fF on each CS node,
       102 fF on each tail gate, 159 fF on each tank node and 114 to 127 fF on each varactor node,
       and cut the lock range to 6.3 to 13.8 MHz.
     - layout/qvco_cores.py redrawn as explicit placements (620 lines, no router): a cross-quad of
       pairs, tails and common-gate halves at the centre, one channel where the cores' tracks
       cross, 320.1 x 268.4 um.
     - ``make layout-report``: tank nodes 96.9 to 97.1 fF (budget 120) and varactor nodes 31.5
       to 38.3 fF (budget 40) are met; CS 81.0 fF, INJ 69.0 fF and TG 42.4 fF miss the 40 fF
       budget. Listed as cores_wiring. CI of 70daaf6: cores_lock_range 12.9 to 30.4 MHz at the
       12 points (was 6.3 to 13.8), tuning rows met.
   * - U2
     - major
     - Layout alone cannot reach the 10 MHz floor: the schematic with no CS or tail-gate wiring had
       9.4 MHz at fast_hot, VTUNE 0.5 V.
     - What sets it was measured first: one core's CS second harmonic peaks near 1.4 Vppd, and
       the tail passed only 105 uA of 2f current at 104 deg from the swing peaks. A common-gate
       device between CS and the tail's drain (INJ) now takes Cc's current at its source, its gate
       on ENS; Ck is gone. The seed's P and N loads were balanced (idle output stages), which the
       common-gate path needs (below).
     - Schematic at the 12 points: 7.7 to 17.2 MHz before, 15.4 to 34.0 MHz after, phase -90.00
       to -90.01 deg, 379 uA of 2f current at -3.5 deg (doc/failures.md). cores_lock_range on
       the extracted core (CI of 70daaf6): 12.9 to 30.4 MHz, met at all 12 points.
   * - U3
     - major
     - ``make quad`` put 11 of 150 samples at tt outside 4 deg (sigma 2.1 to 2.8 deg).
     - Sigma from the lock range (about twice the first drawn core's at every point) and the
       breakdown by device class (next section) on the first drawn core.
     - quadrature_mismatch (CI of 70daaf6, ten samples): -92.3 to -89.1 deg, sigma about
       1.0 deg (1.8 deg on the first drawn core). ``make quad`` on the present drawing is not run
       yet; quadrature_yield stays listed.
   * - U7
     - minor
     - f(1.1 V) was 3.260 GHz at slow_hot, 0.7% over tuning_high.
     - The tank wiring recovered went to the varactors and their series MIMs (25% larger) and the
       fixed MIM was re-centred (22.8 um).
     - Two goals of signoff/qvco.toml: tuning_low at most 2.957 GHz and tuning_high at least
       3.334 GHz at every corner. CI of 70daaf6: f_min 2.858 to 2.931 GHz, f_max 3.414 to
       3.630 GHz, both goals met.
   * - V1
     - major
     - A 2 fF allowance between twin nets is 5.9 deg at 10 MHz; an I Q Q I row wires the cores
       unalike.
     - Core Q is the mirror image of core I, channel included; the pairs, tails and common-gate
       devices form a cross-quad. Twins within 0.2 fF on each tank node, 1 fF on CS, INJ, TG.
     - Report: IP_T against QP_T 0.13 fF, IN_T against QN_T 0.24 fF (0.04 over), CS 0.04, INJ
       0.05, TG 0.09 fF. Two faults that the twin totals did not show were found by rebuilding
       core Q from core I's elements in a copy of the extracted netlist (doc/failures.md): the
       varactors' junction areas (fixed) and the CS node's P and N coupling in the channel (0.55
       and 0.60 fF, open, no measurable phase). core_quadrature -90.06, -90.14, -90.22 deg at
       VTUNE 0.1, 0.6, 1.1 V (tt); cores_quadrature -90.04 to -90.32 deg at the 12 points (CI
       of 70daaf6).
   * - V2
     - major
     - Frequency-setting elements a core apart see a gradient that mismatch runs do not model;
       a tank-to-tank capacitance of 1 fF is 2 to 4 deg.
     - Each core's P-side varactor groups, series and fixed MIMs in one half-cell and its N side in
       the half-cell on the diagonal, core Q mirrored, so that a linear gradient moves both cores
       alike.
     - Report: net tank-to-tank coupling 0.04 fF (budget 0.1).
   * - V3
     - major
     - A 13 MHz floor does not reach the yield target; sigma 1.1 to 1.5 deg needs 16 to 25 MHz at
       tt.
     - Targets of 20 MHz at tt and 13 MHz at every corner on the extracted core.
     - core_quadrature at tt: 23.9, 18.0 and 26.7 MHz at VTUNE 0.1, 0.6 and 1.1 V; the 12 points
       of cores_lock_range in CI of 70daaf6: 12.9 to 30.4 MHz. The targets are missed at VTUNE
       0.5 V (18.0 MHz at tt, 12.9 MHz at fast_hot), listed as lock_range_target.
   * - V4
     - major
     - The listed levers do not all raise the coupling, and a first check gave little.
     - As U2: the lock range was traced to the tail's 2f current, and the common-gate stage put
       it in phase with the peaks. Three attempts with their figures are in doc/failures.md.
     - As U2.
   * - F1
     - major
     - Fast-corner mismatch samples settled up to 5.3 deg off quadrature (macro lock range 8.9 MHz
       at fast_hot).
     - Tails 15% lower (bias reference diode of 1.18 units).
     - quadrature_mismatch_fast_hot (CI, met); ``make quad``: sample 19 misses at both fast
       corners.
   * - F2
     - minor
     - The datasheet gave the two mismatch rows as met, though the fast corners miss them.
     - Status now: met at tt, missed at the fast corners, open.
     - test_datasheet.py: the status words; fails without the pending entry.

Review of the common-gate change
--------------------------------

The change to the coupling path (the common-gate stage, then with its gate on a divider from ENS,
and the idle seed outputs) was written up as a plan and read by a reviewer given only the
specification and that plan, by hand calculation. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covering test or run, and its state
   * - W1
     - major
     - The tail is near triode at 1.08 V: CS about 0.5 V, INJ 0.24 to 0.28 V, the tail's VDS about
       0.22 V against a saturation voltage near 0.3 V, so its current follows the supply.
     - The gate went from 0.95 of ENS to ENS itself, which lifts INJ by about 50 mV. A wider tail
       (lower saturation voltage at the same current) needs a new mirror ratio in qvco_bias and is
       not built.
     - Swing and lock range rows at slow_cold and slow_hot (CI). The tail's headroom and supply
       sensitivity are not measured; listed as tail_headroom.
   * - W2
     - major
     - 12.5 MHz at slow_hot, VTUNE 0.1 V, under the 13 MHz target; the crossing ff, 1.08 V, 85 C
       was not run.
     - The gate on ENS: 15.4 MHz there on the schematic.
     - cores_lock_range (CI of 70daaf6): 14.7 MHz at slow_hot, VTUNE 0.1 V; ``make crossings``
       not rerun.
   * - W3
     - major
     - INJ floats in power-down, so the enable kick through Cc depends on history.
     - Not changed. With INJ charged to 0.8 V before CORE_EN, slow_cold and fast_hot still lock
       within 9.3 ns at -90.0 deg (schematic).
     - wake_late_enable and the wake rows (CI) start from the power-down operating point; two
       wakes back to back are not run.
   * - W4
     - major
     - Mismatch inside a core puts a fundamental on CS, which the stronger path carries; no
       mismatch run followed the change.
     - None beyond the lock range.
     - quadrature_mismatch (CI, ten samples); ``make quad`` not run yet (quadrature_yield).
   * - W5
     - major
     - The gate divider's 4 ns ramp delays the start beyond what the model holds.
     - The gate on ENS: no ramp; the cores lock within 10 ns of CORE_EN (schematic).
     - model_agreement 4.13% and model_wake_time 20.4 ns (CI of 70daaf6); the model's growth
       is 3.8 ns against the transistors' 4.3 ns (model_growth).
   * - W6
     - minor
     - The seed can land before the cores have gain while VG ramps.
     - As W5.
     - seed_phase -68.2 to -130.6 deg and wake_phase -90.0 to -90.2 deg (CI of 70daaf6).
   * - W7
     - minor
     - The enable line's ripple and the divider's noise reach the tails.
     - As W5 for the divider; ENS is a static line while the cores run.
     - phase_noise (the model, CI); no spur run.
   * - W8
     - minor
     - Common-gate mismatch adds to the cores' frequency difference while the tail is in triode.
     - As W1.
     - quadrature_mismatch (CI).
   * - W9
     - minor
     - The idle stage balances the seed load by adding loss (about 6% of swing).
     - Not changed: a wider driver leaks more in power-down.
     - swing rows: 0.90 Vppd at slow_hot, the lowest (CI of 70daaf6).
   * - W10
     - minor
     - The drawing can undo the balance and load CS; INJ was missing from the estimate.
     - The idle stages are drawn beside the N-side seed MIMs; Cc's bottom plate is on INJ; INJ
       carries 40 fF in the bench estimate.
     - core_quadrature and cores_quadrature (CI).
   * - W11
     - minor
     - The plan's tank values (1.5 nH halves, 1.6 pF a side) do not give 3.5 GHz.
     - Wording: the tank's capacitance falls with VTUNE; at 3.5 GHz it is about 1.4 pF a side.
     - Nothing to run.

Quadrature spread by device class on the drawn core
---------------------------------------------------

The first drawn core (the channel-routed drawing of commit f4a2f9e, 440 x 379 um) was split by
device class on its own extracted netlist (``make layout``, then
``signoff extract signoff/qvco_cores.toml qvco_cores``). Each run is the cores bench without its
offset record, at tt, VTUNE 0.6 V and ``wire_c = 0``, over 20 fixed-seed samples, with
``mm_ok=0`` added to every extracted instance outside the class named. The extraction gives each
finger an instance of its own, so the classes hold 80 pair fingers, 48 tail, switch and keeper
fingers, 72 varactor fingers, 30 MIMs and 22 rppd resistors. The enable driver, the pre-charge
switches and the layout's dummies have no mismatch in any run, the all-on run included. A copy of
the extracted netlist with no instance edited gave the same phase as signoff's own extraction on
samples 1 and 2 (-91.655 and -89.186 deg in both).

The frequency spread is taken from sin 2d = df / df_L, with d the settled phase's error from
-90 deg and the nominal lock range of the extracted core at that VTUNE (9.92 MHz at 0.6 V, from
the full cores bench with no mismatch). Sigmas are sample sigmas, and a sigma from 20 samples is
uncertain by about 16%.

.. list-table::
   :header-rows: 1

   * - class on
     - VTUNE (V)
     - samples
     - mean (deg)
     - sigma (deg)
     - outside -94..-86
     - sigma_df (MHz)
     - run
   * - cross-coupled pair
     - 0.6
     - 20
     - -89.97
     - 0.66
     - 0
     - 0.23
     - yield-pair-0.6
   * - tail, switch and keeper
     - 0.6
     - 20
     - -90.23
     - 0.66
     - 0
     - 0.23
     - yield-tail-0.6
   * - varactors
     - 0.6
     - 20
     - -89.96
     - 0.36
     - 0
     - 0.12
     - yield-varactor-0.6
   * - MIM capacitors
     - 0.6
     - 20
     - -90.38
     - 1.00
     - 0
     - 0.35
     - yield-mim-0.6
   * - rppd resistors
     - 0.6
     - 20
     - -90.02
     - 0.56
     - 0
     - 0.19
     - yield-rppd-0.6
   * - all five
     - 0.6
     - 20
     - -90.02
     - 1.71
     - 0
     - 0.59
     - yield-all-0.6

The MIMs dominate. Their 1.00 deg is 1.5 times the pair's or the tail's 0.66 deg and carries
about 43% of the summed variance, against 19% each for the pair and the tail, 14% for the
resistors and 6% for the varactors. The five classes root-sum-square to 1.52 deg against
1.71 deg with all of them on, which agrees within the sampling error, so the classes add as
independent terms.

The MIM term is the tank's own capacitance. The kit's MIM mismatch is 1% over the square root of
the area in um2, and at a fixed density that makes the absolute spread of a node's MIM
capacitance depend only on its value (about 0.33 fF for the 0.75 pF fixed cap). Drawing the same
capacitance larger or in more pieces therefore gains nothing, and the MIM term falls only with a
smaller MIM share of the tank or a larger tank capacitance for the same frequency. Four times the
tail area and four times the pair area would take those two terms to about 0.33 deg each, and the
total only from 1.52 to about 1.3 deg. No single class halves the spread. Halving it needs every
term halved together, which is what twice the lock range (about 20 MHz at tt) does, since each
term scales as sigma_df / (2 df_L).

The repeat at VTUNE 0.2 V (the MIMs, the pair or the tail, and all five) was not run within the
time set for this split and is still open. The folders are under build/ of a working copy and were
made by the commands below, with CLASS one of pair, tail, varactor, mim, rppd and all. The
scratch configuration and deck (build/yield/cores_class.toml, build/yield/cores1.sp) point the
core at build/yield/net/CLASS.spice through its ``extracted`` key.

.. code-block:: sh

   signoff sim signoff/qvco_cores.toml cores --corner tt --samples 0 --at vt=0.6,0.2 \
     -j 2 --out build/yield-nominal
   signoff sim build/yield/cores_class.toml cores1 -D netlist=build/yield/net/CLASS.spice \
     --corner tt --samples 20 --at vt=0.6 -j 3 --out build/yield-CLASS-0.6
