Design review: findings and their coverage
==========================================

The directed runs' figures are from ``make directed`` on the commit that carries this table.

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
       seed_skew_ps (seed edge against the tail switch gates). The mismatch run
       (wake_phase_mismatch) waits for the sequencer's t_ready; quadrature_mismatch runs in CI.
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
     - Not built yet: the sequencer and its bench (listed in signoff/pending); wake's t_ready_ns and
       q_phase_ready_deg wait for it.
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
