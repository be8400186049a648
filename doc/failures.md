# Design failures

Each failure met while designing stopstart_qvco: what failed, its cause, its fix. Figures name the
bench that showed them. They are schematic simulations (ngspice 45, IHP SG13G2 models) through
`signoff sim` unless the entry names an extracted core or a deck of its own.

## Cores (ip/qvco_cores.sp)

- **Cores pulled to 0/180 deg instead of quadrature.** Both cores' varactor gates sat on one VTUNE
  node behind the bench's 1 kohm: the varactors' second-harmonic currents of the two cores met
  there and coupled the cores directly, more strongly than the tail coupling. Seen in a cores bench
  at 50 and 130 uA of bias: phase walked from -115 to 180 deg. Fix: per-core RC filters (2 kohm,
  2 pF) on VTUNE and VB_VAR inside the cell; the same runs then settle at -90 deg.
- **Above about 1.9 Vppd of tank swing the coupling favours 0/180 deg (R4).** With the planned
  3 mA tail the tank swung 2.2 to 2.9 Vppd and the phase went to 180 deg. The one-core bench
  (benches/cs2f.sp) shows the common-source second harmonic peaking at 38 mV near 1.5 Vppd and
  falling to 7 mV, its phase turning, at 2.2 Vppd. Fix: tail of 32 units (1.6 mA), about 1.4 Vppd at
  tt, on the strong side of that null.
- **No start-up: the seed decayed.** With the tail switch open the common-source node floated; the
  tail-gate bias coming up pumped it through Cc to 1.6 V, and at CORE_EN it fell about 1 V and
  pulled the other core's tail gate down 0.2 V through Cc, with the filtered bias (50 kohm) too slow
  to restore it. Fix: a one-unit keeper holds each common-source node near its running level, Ck
  from the buffered enable edge returns the remaining charge, and R_b is 300 ohm instead of 2 kohm
  (the tail gate follows its bias in 0.5 ns).
- **Frequency 4.1 GHz, then 3.05 GHz, then 3.26 GHz centre.** First sizes gave 1.1 pF a side;
  then the fixed MIM was sized before the varactor range was known. Fix: varactors of 5 x 56 um x
  0.5 um a side behind 3.75 pF, fixed 0.73 pF a side: f(0.1 V) 2.83 GHz, f(1.1 V) 3.48 GHz in the
  cores bench at tt.
- **Quadrature lost where the varactors cross the knee of their C-V (fixed by the three-group
  cores).** At fast_hot the wake bench locked at -91 deg, then drifted to -155 deg as VB_VAR rose to
  1.00 V (VSG = VB_VAR - VTUNE = 0.4 V). Directed runs (benches/coupling.sp, bench bias) show the
  same at tt: VTUNE 0.35 V, or VTUNE 0.6 V with VB_VAR 1.0 V, drift to 0 deg; VTUNE 0.1, 0.6 and 1.1
  V hold -90 deg; fast_hot with VB_VAR 0.9 V holds -90.7 deg. Cause, as far as these runs show: the
  varactors' nonlinearity is strongest at the knee, and their second-harmonic current perturbs the
  common-source second harmonic that the coupling uses. Three attempts, each a directed run at tt,
  VTUNE 0.35 V: (1) per-core VTUNE and VB_VAR filter caps five times larger (9.6 pF): the drift
  slowed (-67 to -43 deg over 40 ns instead of -52 to -8) but went on; (2) the varactors' common
  gate node left floating at 2f (20 kohm, no cap), so that their even-order current could not reach
  the tank: worse, 0 deg within 60 ns, and fast_hot with VB_VAR 1.0 V went to -1 deg as before; (3)
  the shared VTUNE node made stiff (100 pF at the bench), to rule out coupling between the cores
  through it: no change (-67 to -8 deg). So the cause lies within each core (the varactors'
  nonlinearity at the knee acting on its own core, e.g. amplitude-to-phase conversion), not between
  the cores. Not fixed; listed in signoff/pending (function_corners, quadrature, wake_late_enable,
  quadrature_over_vtune). The cores were rebuilt (below): three varactor bias groups a side whose
  knees lie 0.25 V apart, n-wells on VDD. One core's df/dA is then -62 to +2 MHz/Vppd over VTUNE 0.1
  to 1.0 V at tt (benches/core1.sp), and the coupled cores hold -89.3 to -89.9 deg at VTUNE 0.1, 0.6
  and 1.1 V at tt, slow_hot and fast_hot (benches/cores.sp).
- **Frequency drifted 7% during wake.** The varactor nodes settled through 2 kohm + 3 kohm into about
  12 pF (tau ~40 ns) after VB_VAR came up. Fix: 0.5 kohm and 1.6 kohm (tau ~8 ns); VB_VAR's own
  settling (the bias block) remains.
- **Series resistance in the coupling path lost the lock.** 50 to 150 ohm between the
  common-source node and Cc (tried to turn the coupling's phase) unlocked the cores with a 10 fF
  offset. Not kept.

- **Tank at 3.15 to 4.17 GHz, then at 2.56 to 2.84 GHz** on the first sizes of the three-group
  cores (benches/core1.sp, tt). The varactors with their wells on VDD tune over more than twice the
  range needed; then the added fixed MIM was sized from a wrong area (1.13 pF added where 0.59 pF
  was meant). Fix: sizes taken from the simulated end points: 2.88 to 3.38 GHz for one core at tt.
- **Tank swing 0.56 Vppd at 1.6 mA.** With three groups a side, six 1.6 kohm bias resistors loaded
  each tank (about 1.7 kohm differential in parallel with the inductor's loss). Fix: R_var of
  23 kohm, shorted by a small switch until CORE_EN so that the varactor nodes still settle with the
  string before the cores start; the swing went to 1.1 to 1.55 Vppd.
- **Lock range under 10 MHz at fast_hot and at VTUNE 0.1 V at slow_hot.** The cores bench measured
  10.1, 6.2 and 7.6 MHz at tt, slow_hot and fast_hot at VTUNE 0.1 V (13 to 14 MHz at 0.6 and
  1.1 V at tt). The lock range follows the swing, which is lowest at the bottom of the tuning range
  where the inverted varactors add loss. Attempts, each a cores bench run at the worst point:
  (1) tail 2 mA (122 um at L = 1 um) and a fifth pair device a side: slow_hot 10.1 MHz, fast_hot
  8.6 MHz; (2) Cc 4.5 pF, Ck larger or smaller, the keeper cut to one unit: fast_hot 8.4 to
  8.8 MHz (a smaller Ck lowered it, to 4.6 to 7.2 MHz); (3) the string's taps 0.2 or 0.3 V apart:
  fast_hot 8.4 and 8.8 MHz; (4) the tail at L = 0.5 um: slow_hot 9.7 MHz, no better. Kept: the
  sizes of (1). In the sign-off run of those sizes, fast_hot gave 8.1 to 9.4 MHz at VTUNE 0.1,
  0.5 and 1.1 V and the other corners 10.1 to 18.6 MHz. With the drawn core's wiring in the
  schematic and the tails at 98 um in 8 fingers, the cores bench gives 9.3 to 10.6 MHz at
  fast_hot and 13.0 to 14.9 MHz at tt. On the extracted core (CI run of the macro with the layout
  key) the row gives 6.3 to 13.8 MHz, 6 of 12 points under 10 MHz. Cause, from cores bench runs of
  the schematic at fast_hot, VTUNE 0.5 V, with the extracted core's wiring added one part at a
  time as capacitors in a scratch copy of the core: 9.4 MHz as it stands; 7.5 MHz with 164 fF on
  each common-source node; 8.6 MHz with 102 fF on each tail gate; 6.8 MHz with both, and 6.0 MHz
  with 35 fF more from each tank node to its common-source node (the extracted core: 6.3 MHz). The
  wiring on those two nets shunts the second-harmonic coupling, so the next attempt is a drawing
  with the tails and Cc beside the pair, which shortens both nets. The compact drawing and the
  common-gate stage below met the row at all 12 points (12.9 to 30.4 MHz, CI of 70daaf6).

- **The cores stopped, or ran starved, when ENABLE came late.** With Cc at 3 pF, the tail gate's
  rise at BIAS_EN pumped the other core's common-source node to 1.4 V; with ENABLE 15 ns after the
  edge the keeper had not brought it down by CORE_EN, and the edge then pulled about 2 pC through
  Cc, sagging NB_TAIL by 70 mV for over 100 ns (swing 0.36 to 0.9 Vppd at the slow corners).
  Fix: the bias holds its drive phase about 10 ns past the CORE_EN edge (150 fF delay cap in
  place of 50 fF), until the common-source nodes have settled; NB_TAIL is back by 50 ns and every
  corner locks at either ENABLE timing.
- **Frequency at lock 1 to 3% off the settled frequency (open at tt).** Three attempts, each a
  wake run: (1) R_var from 23 to 6 kohm (the cores alone, with an ideal VB_VAR, then settle
  within 0.1% 10 ns after CORE_EN); (2) the drive phase held 10 ns past CORE_EN: 1.27% at tt,
  1.40% at fast_hot, 0.05 to 0.13% at the slow corners; (3) the drive phase's extra shunt device
  switched off within about 5 ns instead of about 80 ns (it held VB_VAR 2% high until 100 ns):
  fast_hot 0.16%, tt unchanged at 1.27%. What remains at tt: the cores lock 3 ns after CORE_EN,
  while the swing still grows, and with df/dA at -54 MHz/Vppd (VTUNE 0.6 V) the frequency moves
  about 1% as the swing settles. A larger drive-phase follower (M4B 27 um) made it 1.42%.
- **Quadrature spread over mismatch (quadrature_mismatch, met on the extracted core).** Ten
  fixed-seed wake samples at tt. (1) Tail 2 mA at L = 1 um, varactors at L = 1 um, Cc 3 pF (S2): the cores alone give sigma
  1.16 deg, the macro -95.5 to -85.0 deg, 5 of 10 outside. (2) The two tail lines tied during the
  drive phase: read as no better on four samples, but a sample-by-sample comparison does not hold
  once devices are added, because the draws shift. (3) A run split by block found the bias block's
  two tail lines (sigma 1.7 and 2.4 deg in two split runs, see Bias); with one tail line the macro gives -93.7 to -86.0 deg,
  1 of 10 outside by 0.03 deg. The split runs give sigma 0.2 deg from the buffers and 0.3 deg from
  the detector, seed, bench drivers and mixer quads together; the rest is the cores' own (15
  samples with mismatch in the cores alone, before the drawn core's wiring was added to the
  schematic: sigma 1.6 deg) against a lock range of 13 to 15 MHz at tt.
  On the extracted core (the layout key in the macro's configuration) the ten samples give -92.7
  to -87.2 deg, sigma 1.8 deg, none outside, and the row is met; `make quad` on the extracted
  core still puts 11 of 150 samples outside at tt (sigma 2.1 to 2.8 deg, record in
  doc/design_review.rst), which stays listed as quadrature_yield.

- **Lock range with the compact core's wiring budget.** The compact core is drawn to at
  most 40 fF on each common-source node, tail gate and varactor node and about 100 fF on each
  tank node. These are estimated in the bench copies of benches/compact.toml (wire_n and wire_c,
  kit element cparasitic), never in the schematic. With 250 fF less on each tank node the fixed
  MIM alone cannot centre the band, so the varactors and their Cs were made 25% larger and the
  fixed MIM set for equal margin at both ends. The cores bench then gives, at VTUNE 0.1, 0.5 and
  1.1 V (build/base-compact):

  | Corner | Lock range (MHz) | Phase (deg) | f (GHz) | Swing (Vppd) |
  |---|---|---|---|---|
  | tt | 11.9, 12.4, 13.1 | -89.7, -89.7, -89.7 | 2.900, 3.268, 3.493 | 1.39, 1.63, 1.80 |
  | slow_cold | 15.7, 17.2, 16.8 | -89.7, -89.9, -89.8 | 2.869, 3.210, 3.384 | 1.51, 1.77, 1.92 |
  | slow_hot | 9.6, 11.8, 13.7 | -89.5, -89.9, -89.8 | 2.826, 3.177, 3.380 | 1.11, 1.39, 1.57 |
  | fast_hot | 8.5, 7.7, 8.9 | -89.8, -89.4, -89.5 | 2.926, 3.315, 3.611 | 1.27, 1.49, 1.67 |

  What sets it, from the compact bench copies at tt unless noted. One core alone
  (build/cs2f-k125, VTUNE 0.6 V) has its common-source second harmonic at 34.6, 33.1, 26.3, 16.9,
  7.5 and 21.0 mV for 1.41, 1.66, 1.85, 2.03, 2.19 and 2.48 Vppd, so the cores at 2 mA run past
  the peak and towards the null. Coupled at VTUNE 0.5 V (build/tail2f-probe, build/tail2f-base-fh),
  the second harmonic that reaches the other core is 16.4 mV (fast_hot 11.9 mV), its tail gate
  keeps 0.71 of it (Cc against C_TG), and the tail's 2f current is 105 uA (fast_hot 62 uA) at
  103 to 106 deg from the peaks of |v|, nearly in quadrature with them. One core's df/dA is
  -5.9 to -95.6 MHz/Vppd at tt and -5.2 to -110 MHz/Vppd at fast_hot (build/dfda-base-tt,
  build/dfda-base-fh), least negative at VTUNE 0.1 V. The lock range at tt stays at 12 to 13 MHz
  while df/dA goes from -6 to -77 MHz/Vppd, because the amplitude path needs a 2f tail current in
  phase with the peaks, and the tail delivers little of that.
  Attempts, each the cores bench with the wiring estimate:
  (1) A common-gate 2f stage in each core (build/a1-12): the tail's drain moved to a new node
  INJ, a 40/0.13 um device from CS to INJ with its gate at VB_VAR through 2 kohm and 2 pF, Cc from
  the other core's CS into INJ instead of the tail gate, and Ck removed, with 40 fF of wiring on
  INJ and on the gate. The tail's 2f current rose to 278 uA (fast_hot 216 uA) at -6 to -10 deg,
  in phase with the peaks (build/a1-tail2f). Lock range 15.0, 12.3, 18.0 MHz at tt, 13.7, 12.6,
  17.5 at slow_cold, 7.1, 8.6, 12.4 at slow_hot and 13.4, 11.4, 15.9 at fast_hot, phase -90.95 to
  -89.65 deg. It fails at slow_hot because INJ sits at only 0.15 to 0.30 V, so the tail is in
  triode and carries 1.39 to 1.43 mA instead of 1.9 mA (swing 0.75 Vppd at slow_hot, VTUNE
  0.1 V). (2) The same with the common-gate device at 120 um for less gate-source voltage
  (build/a2-probe, VTUNE 0.5 V): 11.7, 12.9 and 9.8 MHz at tt, slow_cold and fast_hot with the
  phase at -92.0 and -92.3 deg, outside -91 to -89, from its larger capacitance on CS and INJ.
  Neither is kept. (3) The common-gate stage of (1) with its gate on a divider from ENS instead of
  VB_VAR (rppd 1 um wide, 2 kohm over 38 kohm, so VG is 0.95 of the supply and about 30 uA a core
  flows only while the cores run), with its own 2 pF filter cap per core. Because the
  common-source level follows the supply (about 0.5 V at the slow corners, 0.81 V at fast_hot), INJ
  then sits at 0.28 V at slow_hot and 0.58 V at fast_hot, and the tail carries 1.52 and 1.69 mA
  (VTUNE 0.5 V, build/a3k85-probe, a3k90-probe and a3k95-probe for ratios of 0.85, 0.90 and
  0.95). The cores bench (build/a3k95-12) gives:

  | Corner | Lock range (MHz) | Phase (deg) | f (GHz) | Swing (Vppd) |
  |---|---|---|---|---|
  | tt | 24.1, 17.9, 25.3 | -89.8, -91.4, -90.4 | 2.886, 3.264, 3.481 | 1.26, 1.49, 1.65 |
  | slow_cold | 22.0, 18.3, 25.5 | -90.1, -91.6, -90.3 | 2.857, 3.211, 3.369 | 1.25, 1.50, 1.64 |
  | slow_hot | 13.4, 12.4, 18.1 | -89.8, -91.6, -90.5 | 2.816, 3.173, 3.369 | 0.97, 1.22, 1.37 |
  | fast_hot | 19.5, 13.3, 18.8 | -89.8, -90.4, -90.3 | 2.915, 3.311, 3.603 | 1.20, 1.42, 1.60 |

  Every point is above 10 MHz and the tuning ends hold, but at VTUNE 0.5 V the phase is -91.4 to
  -91.6 deg at tt and at both slow corners, outside -91 to -89 deg. The ratio 0.90
  (build/a3k90-12) gives less lock range (10.6 MHz at slow_hot) and the same -91.4 deg, so the
  phase error comes with the common-gate path (attempt 1 had -90.9 deg there), not with the
  headroom. The gate's RC (about 4 ns) also delays the start: the tails reach full current 20 to
  30 ns after CORE_EN at the slow corners, where the bench locks 18 to 28 ns after the edge
  instead of 9 to 14 ns. With Ck removed the tail gate no longer takes the edge through Cc, but
  at slow_cold it still dips 54 mV as the tail switch closes and recovers within 25 ns. Not kept,
  because of the phase at VTUNE 0.5 V. The next step is to find what sets that phase error (the two cores' swings
  differ by 0.8% there, and df/dA is near its most negative).
  (4) The cause of that phase error was the seed, not the common-gate path. Each core's P tank
  node carries its 75 fF seed MIM to the seed block's output stage, whose PMOS is on while the
  core runs (about 200 ohm), while the N node's seed MIM went straight to VSS. The P node then
  carries a loss that the N node lacks, which puts a fundamental on CS, and the common-gate path
  carries it into the other core. With the two cores exactly alike, only coupling at the
  fundamental can move their phase off 90 deg. Fix: each core's N-side seed MIM goes to an idle
  copy of the output stage (PMOS 11/0.26 um always on, NMOS 1/0.13 um always off), in
  qvco_cores. At tt, VTUNE 0.5 V, the phase went from -89.71 to -90.01 deg without the
  common-gate stage and from -91.43 to -90.00 deg with it (scratch-copy runs b0, b1, a0 and a1). The
  idle stage costs about 6% of swing, which moved the cores nearer the second harmonic's peak:
  the lock range rose to 24.6, 20.6, 29.6 MHz at tt and 12.5, 13.4, 19.6 MHz at slow_hot. A
  reading of this change by hand (doc/design_review.rst, W1 to W11) then found that the gate
  divider's 4 ns ramp delays the start, leaves the model short and brings the enable line's
  noise into the tails. So the common-gate devices' gate went straight to ENS (VDD while the
  cores run), without the divider and its 2 pF, which also raises INJ by about 50 mV. The cores
  bench with the wiring estimate and 40 fF on INJ (scratch-copy run b2-12) gives:

  | Corner | Lock range (MHz) | Phase (deg) | f (GHz) | Swing (Vppd) |
  |---|---|---|---|---|
  | tt | 25.9, 21.9, 30.9 | -90.00, -90.00, -90.00 | 2.894, 3.282, 3.500 | 1.20, 1.42, 1.55 |
  | slow_cold | 26.8, 25.1, 34.0 | -90.01, -90.00, -90.00 | 2.867, 3.233, 3.390 | 1.20, 1.43, 1.54 |
  | slow_hot | 15.4, 16.3, 23.7 | -90.00, -90.00, -90.01 | 2.826, 3.195, 3.393 | 0.94, 1.16, 1.29 |
  | fast_hot | 20.6, 16.5, 23.3 | -90.00, -90.00, -90.00 | 2.920, 3.323, 3.619 | 1.15, 1.35, 1.51 |

  Every point has at least 15 MHz, tt at least 21.9 MHz, and the cores lock within 10 ns of
  CORE_EN. With INJ charged to 0.8 V before CORE_EN (the level that the common-gate device can
  leave on it in power-down), slow_cold and fast_hot still lock within 9.3 ns at -90.0 deg (scratch-copy run
  b3). Kept.

- **Quadrature under mismatch missed the rows at the fast corners.** The locked mismatch rows ran
  their ten samples at tt only. On the circuits of 27c2255, `signoff sim signoff/qvco.toml wake
  --corner fast_hot --samples 10` settled at -94.26 to -87.64 deg (sigma 2.0 deg; sample 5 outside
  -94 to -86 deg), and with `--at temp=-40` (ff, 1.32 V, -40 C) samples 1 to 4 settled at -94.39,
  -88.98, -95.25 and -89.89 deg, two outside. Cause: the coupling's lock range inside the macro was
  far below the cores bench's at the fast corners: 8.9 MHz at fast_hot and 6.6 MHz at ff, 1.32 V,
  -40 C, against 11.4 MHz at slow_hot (the whole macro on the extracted core in the wake bench's
  conditions, 170 ns, VTUNE 0.6 V, 3 fF more on each of core Q's tank nodes, sin 2d = df/df_L).
  Two shares. (a) The tail current: on the schematic the lock range follows the tail's
  second-harmonic current over its DC (about 70 MHz times that ratio at every corner), and at the
  fast corners the swing is already past the point where the common-source second harmonic stops
  growing, so more tail current gives less lock range. The cores bench (extracted core, bench
  reference 45, 50, 55 and 60 uA) gave 16.1, 14.6, 12.5 and 9.8 MHz at ff, 1.32 V, -40 C and 12.0,
  11.3 and 10.3 MHz at fast_hot (45 to 55 uA), while tt stayed at 17.3 to 18.2 MHz and slow_hot
  rose with the current (12.3 to 13.7 MHz from 40 to 50 uA); the macro's tails ran at the 60 uA
  level at ff, 1.32 V, -40 C (1.89 Vppd on the tanks). (b) The four buffers' load on the tanks:
  replaced by 45 fF a node, as in the cores bench, the macro at ff, 1.32 V, -40 C gave 10.4 MHz.
  These figures and the three attempts' come from `signoff sim` runs of scratch configurations on
  copies of the circuits of 27c2255, not kept; each attempt's lock range is measured as above.
  (1) The coupling path's sizes, on the schematic cores bench with the drawn core's wiring as
  lumped loads, at fast_hot (10.6 MHz as drawn):
  common-gate device 80 and 120 um, 11.0 and 10.6 MHz; Cc 4.5 pF, 10.5 MHz; pair fingers 15 um,
  11.4 MHz (10.5 MHz with the common-gate device at 80 um and the fixed MIM re-centred); 20 um,
  9.5 to 9.8 MHz; 8, 6 and 4 um, 8.9, 7.6 and 4.7 MHz; pair L 0.2 and 0.3 um, 6.3 and 3.9 MHz;
  bench reference 40 and 35 uA, 11.3 and 11.1 MHz. None gains more than 8%; none kept.
  (2) The buffers, in the macro at fast_hot: a 1.6 mA sink left 8.94 MHz; a 24 um follower gave
  11.5 against 11.4 MHz (with the tail of attempt 3). The buffers still take about 14% (13.3 MHz
  with them removed); not kept.
  (3) The tails 15% lower: the bias block's tail reference diode XMT from 2 to 2.35 um (1.18 units)
  and its wide drive diodes at the same density (48 to 56.4 um). The macro's lock range: 11.4 MHz
  at fast_hot, 12.65 MHz at ff, 1.32 V, -40 C, 16.4 MHz at tt, 10.9 MHz at slow_hot and 18.6 MHz
  at slow_cold; 25% lower gave 12.4 and 15.1 MHz at the fast corners but 9.9 MHz at slow_hot, so
  15% is kept. The tank swing goes to 1.445, 1.43, 1.75, 1.12 and 1.455 Vppd at tt, fast_hot, ff,
  1.32 V, -40 C, slow_hot and slow_cold, and ten samples at ff, 1.32 V, -40 C settled at -93.50
  to -88.89 deg (samples 1 to 10 of `make quad` below give the same), within 3.5 deg at READY.
  Kept. In the signoff run of 7ed57b9 the ten fast_hot
  samples settle at -93.08 to -88.21 deg (sigma 1.5 deg, against 2.0 before) and are within
  -92.88 to -88.01 deg at READY; every other row still holds where it held, and the swing at
  slow_hot falls from 0.90 to 0.80 Vppd (0.62 Vppd at VTUNE 0.1 V). `make quad`'s runs on the same
  circuits (doc/design_review.rst) put 19 of 20 samples at each fast corner within 4 deg, and
  sample 19 outside both rows, settled at -83.2 deg at fast_hot and -83.0 deg at ff, 1.32 V,
  -40 C. Its cause is not found; after these three attempts it stays open as quadrature_yield.

## Seed (ip/qvco_seed.sp)

- **Falling seed edges and a 116 ps Q delay.** Three inversions in the I path gave a falling edge;
  the delay cap made the Q path 116 ps late (T/4 is 77 to 80 ps). Fix: two stages on the I path
  and four on the Q path, a 6 fF delay cap: 94 ps at tt.
- **Q seed half a period late at the slow corners.** The delay was inverter delay only: 148 ps at
  slow_cold and slow_hot, where T/4 is 80 ps. Fix: the delay is an RC of rppd and cap_cmim (3 kohm,
  26 fF) behind identical I and Q paths, so the gate delays cancel: 57 to 111 ps over the four
  corners and the crossings (benches/seed.sp).
- **The first RC seed leaked 152 nA at fast_hot.** sg13_lv off current at fast_hot is about
  4.3 nA/um for a 0.13 um PMOS. Fix: 0.26 um output PMOS, a stacked footer under the pull-down:
  16 to 23 nA.
- **A gated output supply with a decoupling cap** sagged 0.13 V in power-down and crept back, so
  the seed rose to 1.0 V slowly. Dropped.

## Buffer (ip/qvco_buf.sp) and mixer load (benches/mixer_quad.sp)

- **Power-down leakage 594 nA a buffer at fast_hot** (budget 150 nA): the off sink leaks about
  10 nA/um and the follower, gate at VDD, supplies it. Fix: a PMOS header (60u/0.2u) on the
  follower's drain, switched by a one-unit level detector on NB_BUF: 90 nA.
- **Header too leaky or too resistive:** at l = 0.13 um it leaked 171 nA; at 0.3 to 0.5 um it cut
  the swing at slow_hot by 10 to 37%. Fix: 60u/0.2u.
- **A 0.8 V mixer gate bias leaves the quad's sources at 0.11 V (R8).** Fix (bench): a replica bias,
  0.30 V plus one switch's VGS at 0.5 mA: sources at 0.32 V minimum.
- **Sink VDS at the slow_cold trough 71 mV** (plan: 100 mV): the follower's VGS at 1.2 mA is 0.65 to
  0.77 V. Not fixed within 30 fF of input capacitance; the swing holds there (1.26 Vppd).

## Detector (ip/qvco_det.sp)

- **Threshold 1.1 Vppd** on the first offset: the follower rectifier's gain is below the
  weak-inversion estimate. Fix: offset from the simulated curve, 0.87 Vppd.
- **TRIP 4 to 6 ns late:** slow first stage and a 1.5 ns filter. Fix: small gain device, faster
  tail, 0.35 ns filter: 2.6 to 3.2 ns.
- **Bias string took 30 ns to settle; a 0.1 V glitch on TRIP at wake; a deadlock** when the bias
  pull-up was gated on its own output. Fix: string at 4 units with a diode replica, an output clamp
  released once the string is up, and two separate enables.
- **Threshold sigma 0.073 Vppd** (mismatch). Fix: larger rectifier, sink and comparator devices:
  0.029 Vppd over 10 samples.
- **Comparator tail at 0.03 V of VDS at slow_cold.** Fix: lower no-signal level and a wider pair;
  still in triode (0.08 V) there, with threshold and delay holding.
- **Threshold at the settled swing.** Read on a 5 mV/ns ramp, the threshold was 0.72 to 0.75 Vppd,
  about the settled swing at slow_hot; the earlier 0.87 Vppd had been read on a 32 mV/ns ramp,
  which counts the detector's delay in. Fix: offset resistor 1.2 kohm (about 40 mV): a static
  threshold of 0.435 to 0.451 Vppd at the four corners, read on a 1 mV/ns ramp.
- **False TRIP at wake-up.** The buffer outputs rise from 0.03 V to their common mode about 7 ns
  after ENABLE and kick both rectifier gates through the coupling caps; the rectifier output
  drains only at about 45 mV/ns. With inputs rising 15 ns after the bias, TRIP rose for 5 ns.
  Fix: a blanking timer (a current of IU/8 into 63 fF) holds the output low until about 35 ns
  after NB_DET rises.

## Bias (ip/qvco_bias.sp)

- **First cut (for R_b = 2 kohm):** a 2 ns boost pulse pulled the tail biases to VDD so that the tail
  gates settled by 20 ns; with R_b at 300 ohm it overshoots, and it is removed. The first cut also
  missed 1% settling at slow_cold (-3.1% at 20 ns), leaked 605 nA at fast_hot in power-down, and its
  36 kohm VB_VAR output took hundreds of ns into the cores' filters.
- **IREF switch:** an NMOS alone at 0.62 V could not pass 50 uA at slow_cold. Fix: a transmission gate.
- **FAST release kicks:** the wide diode switched off before the PMOS copy (VFT spiked to 1.15 V),
  the copies' gate line kicked the steady outputs. Fix: reordered stages, a separate FAST PMOS line,
  dummies for the switches' charge.
- **The old VB_VAR follower into the three-group load** had 15 deg of phase margin and was 50% low
  10 ns after BIAS_EN: a two-pole loop with an uncompensated drain node, slewing at 150 uA. Fix:
  a 0.6 pF Miller cap, a small follower gate, and a drive phase with a second follower and a 4x
  shunt device: 51.6 to 88.8 deg at every corner (benches/vbloop.sp).
- **A mirrored I R reference** turned 1 mV of late VGT into about 1% of VB_VAR. Fix: I R over a
  unit diode, taken back off by a unit follower (3:1).
- **The follower's gate at VSS in power-down** let it conduct 250 uA from its drain into VB_VAR.
  Fix: the gate at VDD in power-down. Its well tied to VB_VAR forward-biased the drain junction;
  back at VDD, which makes VB_VAR follow VDD at about 0.3 V/V (open).
- **The drive-phase head switch at l = 0.13 um** leaked 140 nA at fast_hot. Fix: l = 0.3 um,
  35 nA.
- **The two tail lines set the cores' currents apart (quadrature_mismatch).** Each core's tail line
  had its own drive-phase diode and FAST copy. Their mismatch left the lines -2.5 to +1.2 mV apart
  at the end of the drive phase, and the lines then relax through R_f C_f, which is far longer
  than the wake record. 1 mV between the lines gave about 5.6 mV of tank swing difference and,
  through the varactors' df/dA, 1.5 to 1.7 deg of phase: the bias block alone spread the phase
  from -91.1 to -85.5 deg over ten wake samples at tt (mismatch on in qvco_bias only, `mm_ok=0`
  on every other device). First fix, rejected: both lines hung on one drive node through a
  transmission gate each (40 um halves). At tt this cut the spread to 0.05 deg, but at slow_cold
  the gates' channels pass the common-source ramp's pull through Cc (about 70 uA a line) with
  110 mV across them, so the lines left the drive phase 100 mV low and the cores woke with
  0.33 Vppd. Fix: one tail line NB_TAIL for both cores, with both cores' filters, diodes and
  copies on it. Mismatch in the bias block then moves both tails alike.
- **Power-down current 216 nA at fast_hot against the block's 150 nA share (open).** A deck of the
  block alone, powered down at fast_hot into the bias bench's loads, lists every device's current.
  Half of it flows through wide PMOS devices that stay off with their gates at VDD. The FAST head
  HS feeds 61 nA through the FAST copies into NB_TAIL and NB_BUF, and the VB_VAR
  shunts M5 and M5B (under HB) feed 49 nA into VB_VAR. NMOS switches under nodes held at VDD carry
  most of the rest (S1F under GPF 17 nA, S4 and the drive-phase gate under X 16 nA, S1 to S3 9 nA),
  and the inverter chain about 37 nA. Three properties of sg13_lv at fast_hot limit what sizing can
  do. An off NMOS leaks more at longer L (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um, in 1 to 2 um
  fingers), so longer NMOS switches make it worse. An off PMOS leaks less at longer L, but its
  leakage per unit of on-conductance is flat from L = 0.3 um up. Two off PMOS in series cut the
  leakage by half at most, because their middle node settles only 14 to 21 mV below VDD. The large
  leakers are therefore set by the conductance that the wake-up needs at the slow corners, and
  every cut tried on them slowed the wake-up or moved a level (table below, bias bench). Fix so
  far: the I*R mirror's switch SPV at l = 0.3 um (6 um wide for the same 0.1 V drop at
  slow_cold), 214 nA, with every other bias figure within 0.05 points of its old value and every
  vbloop margin within 0.2 deg (bias bench at the four corners).

  | change tried | power-down at fast_hot | cost |
  |---|---|---|
  | HS and HSS at half width | -15 nA | steady tail current 1.6% low at slow_cold, 2.8% at slow_hot |
  | HS alone at half width | -15 nA | tail pre-charge 1.5% low at slow_hot (0.4% before) |
  | HB at 100 um and a drain switch on M5B | -20 nA | VB_VAR 10.4% low 10 ns after BIAS_EN at slow_hot (2.0% before), 4.4% at slow_cold (0.9%) |
  | HB at 220 um in 22 um fingers | -18 nA | VB_VAR 2.3% low 10 ns after BIAS_EN at slow_hot (2.0% before) |
  | S1F as two 16 um devices in series | -9 nA | tail gate 7.9% low at the late edge at slow_cold (6.3% before) |
  | S4BP at l = 0.3 um | -4 nA | tail gate 10.2% low at the late edge at slow_hot (9.7% before) |
  | PMOS drain switches on the FAST copies | -40 nA | their source is the output (0.62 V), so at slow_cold they need about 260 um each to pass 1.2 mA with 0.1 V |
  | HS and HSS halved, HB in 22 um fingers, S1F stacked, S4BP at 0.3 um | 166 nA | at slow_hot tail current 2.8% low, tail gate 10.5% low at the late edge, VB_VAR 2.4% low |

  Reaching 150 nA needs a pre-charge path that does not hang 270 um of PMOS copies under a 500 um
  head from VDD, or a share of about 215 nA. The macro then draws 1.14 uA in power-down at
  fast_hot against its 2 uA limit (pd bench).
- **VB_VAR follows VDD at about 0.3 V/V (open, not rebuilt).** Operating points of the block at
  1.08 and 1.32 V, with one cause removed at a time, split the slope at tt: M4's well on VDD
  0.08 V/V, the I*R mirror's channel-length modulation 0.03 V/V, and M4's own drain 0.14 V/V
  (0.32 V/V at fast_hot). X sits one VSG of M5 below VDD, so M4's VSD shrinks as VDD rises and M4
  runs into triode (at fast_hot it is there). A supply-independent VB_VAR therefore needs gain
  between X and M5's gate, or an error amplifier in place of the flipped follower, with its own
  compensation. A process-independent one would further need the level to come from IREF times a
  resistor alone, with IREF made on chip against the same resistor type. The present level holds a
  PMOS VSG, which tracks the varactors' inversion knees, so taking it out would move the bias groups
  against their knees by the PMOS threshold spread. M4's well on VB_VAR alone (with a well switch
  for power-down) gives 0.23 V/V at tt and 0.38 V/V at fast_hot and lowers the level by 45 mV, so
  it was not built.

## Drawn core (layout/qvco_cores.py)

The first drawing routed both cores through a channel of trunks beside interleaved rows (440 x
379 um, 3.49 pF of wiring); the items up to the tail fingers concern it. The present drawing
places every part explicitly: a cross-quad of pairs and tails at the centre, each half-cell with
its own spine of risers beside it, one channel where core I's and core Q's tracks cross the
centre line, and the varactor groups on a diagonal (320 x 268 um). `make layout-report` prints
its wiring against the budgets.

- **Tank nodes differed by up to 70 fF between the cores** in the first layout: net order in the
  shared tracks followed the net names. Fix: core Q drawn as the mirror image of core I, twin
  nets in the same slots: 0.01 fF.
- **The mirrored layout had no quadrature (+141 deg, drifting).** One core's tank tracks ran
  beside the other core's in the pair gate zones (29.5 fF from IP_T to QN_T). Fix: a VSS shield
  between the cores' tracks: about 1 fF.
- **The wiring pulled the core to 2.56 GHz and -96 deg**: full-width tracks to full-height trunks
  at the cell's edge put 410 to 450 fF on each tank node and 158 fF between the two tank nodes of
  a core. Fix in the first drawing: local trunks in a channel beside the rows, MIM shelves beside
  their devices: 136 fF a tank node, 9 fF between the two, 2.97 pF of wiring in all, and -87.1 deg
  at 3.01 GHz.
- **LU.b at the ends of the P-band varactor rows** of the first drawing: the varactor rows' dummy sample was
  overwritten by the pair section, so they got NMOS dummies. Fix: its own name.
- **The extracted core settled at -86.1 deg (row -91 to -89)** with every twin net within
  0.1 fF. Cutting the couplings between the cores where they were largest (common-source nodes,
  adjacent trunks in the channel, 47 down to 30 fF) made it worse, -85.5 deg, and -81.6 deg once
  the varactors and tails had fewer fingers. Directed runs on that netlist showed the cause. With
  the 9.6 fF between core I's and core Q's tank and varactor nets moved to VSS the core settled
  at -89.0 deg, while moving the other 23 fF changed nothing. These couplings did not cancel
  differentially. A track crossing the other core's trunk adds about 0.09 fF, and the tracks,
  bridges and MIM shelf tracks of each varactor band crossed only the other core's trunks of the
  same side (5.4 fF from P to P and N to N, none from P to N). Such a coupling loads one core and
  feeds the other, and with a lock range of about 10 MHz a detuning of 3 fF a node turns the
  phase by 7 deg. Fix: every tank and varactor trunk of a core runs over one span, so that each
  crossing meets its P and N trunks alike (the differential sum falls to 0.2 fF). Core I's and
  core Q's trunks sit in their own groups behind VSS shield columns, and VSS wall taps and shield
  tracks separate the two cores' devices and rows. That drawing then settled at -89.2 deg in
  `signoff run signoff/qvco_cores.toml` (tt, VTUNE 0.6 V), and at -89.4 and -88.5 deg at VTUNE
  0.1 and 1.1 V. The present drawing keeps the rule: each crossing of the channel meets P and N
  alike.
- **The longer trunks of the first drawing lowered the frequency further** (3.02 GHz at VTUNE 1.1 V on the extracted
  core, 3.41 GHz on the schematic). The wiring of the tank and varactor nodes acts as 310 to
  400 fF more on each tank node, more where the varactors are small. Fix: fixed tank MIM of
  22.3 um instead of 26.8 um. The extracted core then tunes from 2.937 to 3.334 GHz in the cores
  bench at tt, and the schematic's estimated tank wire load was raised from 15 to 350 fF to
  match (the schematic macro's tune bench at tt gives 2.902 to 3.390 GHz).
- **Fewer tail fingers raised the tail current by 30%.** The tails went from 62 fingers of 2 um to
  8 of 15.5 um at the same W and L, and sg13_lv carries more current per um in wide fingers (2.93
  against 2.24 mA at the tail's bias, tt, in an operating point of the two devices alone). The
  macro drew 10.9 mA, the buffered swing rose from 1.28 to 1.44 Vppd toward the coupling's null,
  and the wake's mismatch run at tt spread from -100.9 to -82.4 deg with five samples never locked.
  Fix: 98 um in 8 fingers (2.23 mA at that bias; its ratio to the 2 um unit diode is within 5% of
  the old tail's at ss and ff). The first drawing then settled at -89.9 deg at 3.26 GHz (tt, VTUNE
  0.6 V) in `signoff run signoff/qvco_cores.toml`.
- **The edge trunks of the present drawing landed on the tuning capacitor.** The cell's half-width
  was left at 110 um when the tuning capacitor and the bias string were moved beside the
  cross-quad, so the Metal4 trunks crossed the MIM pads' Metal4 straps, and LVS found all four
  tank ports shorted to CORE_EN. Fix: trunks at 160 um from the centre, outside every part.
- **Tracks that join a half-cell's tracks stopped short of them.** Cc, Ck, R_b and the keeper
  reach the half-cells' tail gate and common-source tracks from the side, and a half-cell track
  begins at its first pin, not at the guard ring, so LVS found XI_TG, CSI and their twins open.
  Fix: every joining track runs to 15 um from the centre line.
- **Trunk risers tied every track of their net.** The half-cells' VSS and ENS tracks then ran out to
  the edge trunks, under Ck and over the bias string (XI_TG 72.6 fF). Fix: a trunk ties only the
  tracks that reach it. The cross-quad's VSS then had no metal path to the trunks (LVS: the
  keeper's source open), so the outermost VSS riser of each spine runs up to the groups' VSS
  track.
- **The first DRC run of the present drawing found four rules**: Metal4 and Metal3 end caps at
  risers that ended on their last via, the Metal2 area of straps shorter than 0.7 um, and Metal1
  space where a dummy's gate bar was tied to its strip at L = 1 um (the bar starts at the poly, not
  at the strip). Fix: risers run 0.2 um past their last track, tracks 0.05 um past their risers,
  short straps are lengthened, and the tie runs along the bar to the gate pin.
- **The common-source nodes and tail gates still carry 78 and 69 fF** (budget 40 fF). The
  devices themselves account for much of it: the pair's source strips beside its drains give
  13 to 14 fF from each CS node to each tank node, and the bottom plate of Cc alone is about
  20 fF of XI_TG to VSS. The rest is the channel's crossing tracks and the spine risers, which
  run at 0.6 um beside VSS shields. Open: wider spacing beside the shields, and a shorter path
  from the tail gates to Cc.
- **The present drawing settles at -88.1 deg** (row -91 to -89) at 3.47 GHz with a lock range of
  10.3 MHz in the cores bench at tt, VTUNE 0.6 V, although its twin nets agree within 0.21 fF and
  the net tank-to-tank coupling is 0.04 fF. The tank and varactor nodes carry less wiring than in
  the first drawing (95 against 159 fF a tank node), so the core runs 210 MHz higher, and the
  lighter CS nodes and tail gates change the phase of the coupling. Open: the coupling network and
  the fixed tank MIM, whose size still assumes the first drawing's wiring.
- **The drawing script stopped at XCK** once the netlist moved Cc to the common-gate stage and
  dropped Ck (the script reads every size from the netlist). Fix: the tails' drains on INJ, the
  common-gate halves left of each tail with their tops flush with it (INJ and a new CS track just
  above the tail row, the pair row 0.9 um higher), Cc from the other core's CS to INJ, INJ in the
  spine and the channel beside TG, and the idle seed outputs above each N-side seed MIM.
- **CS coupled to P and N unequally, and ENS to IP_T and QP_T unequally** (C(CSI, IP_T) 15.84
  against C(CSI, IN_T) 14.40 fF, C(ENS, IP_T) 2.92 against C(ENS, QP_T) 3.59 fF). In the channel the
  CS level ran beside the P tank's level only, and core Q's near risers cross the centre line
  (they start at core Q's crossing tracks below it) beside the ENS riser at the centre, while core
  I's stop above their own tracks. Fix: a VSS level between the tank levels and the others, and
  the ENS riser ends above the channel: ENS then couples 2.58 fF to each P tank node, and CS 0.55
  and 0.60 fF more to one tank node than the other (I to P, Q to N).
- **VSS columns through the whole channel made the tanks differ by 3 fF between the cores**
  (C(QP_T, VSS) 56.6 against C(IP_T, VSS) 53.3 fF), because core Q's near risers are longer there
  than core I's by twice the depth of their crossing track. Fix: no columns in the channel.
- **Without ENS at the centre line the net tank-to-tank coupling rose to 0.29 fF** (budget 0.1):
  the ENS riser had screened core I's tank risers from core Q's. Fix: VSS screens at the centre
  line only where both cores' tank risers run (above the crossing tracks for P, beside the far
  risers for N): 0.04 fF.
- **CS, INJ and TG still exceed their 40 fF budget** (81, 69 and 42 fF). INJ carries the bottom
  plate of Cc (about 20 fF to VSS) and a Metal4 strap of about 28 um up to the tail row, and CS
  keeps the pair's source strips beside its drains and the channel. Open: Cc moved up beside the
  common-gate devices, and the P and N imbalance of CS in the channel, which needs core I's and
  core Q's near risers to be of equal length.
- **The common-gate drawing settled at -88.65 deg at VTUNE 0.6 V** (row -91 to -89; the
  schematic gives -90.00 deg) at 3.375 GHz with a lock range of 17.9 MHz, and at -89.57 and
  -88.99 deg at VTUNE 0.1 and 1.1 V, in the cores bench at tt. A copy of the extracted netlist with
  core Q rebuilt from core I's elements gave -89.87 deg, so the cores differed. Copies that
  rebuilt only one kind of element found it: core Q's capacitances alone (-88.32 deg) and its pair
  or other devices (-88.65 deg) changed nothing, and its varactors alone gave -90.20 deg. Balancing
  the CS node's P and N coupling in the copy (0.55 and 0.60 fF) also changed nothing. Cause:
  Magic gives a multi-finger device whose source and drain are one net (the varactors) one
  finger with the net's whole source area and the others as = 0, and the kit's sg13_lv
  subcircuits take as = 0 as "not given" and put their own default areas on both terminals of
  such a finger. Which finger keeps its own drain area followed the scan order, so it differed
  between the mirrored cores: core I's varactor nets kept 1.1 pm2 more drain area than core Q's.
  Fix: the varactors in five fingers (22.5 um, ng = 5), for which the extraction shares out the
  areas alike in both cores, with an n-well tap between the two groups of each row (LU.a, the
  wider row). The core then settles at -90.06, -90.14 and -90.22 deg at VTUNE 0.1, 0.6 and
  1.1 V (tt, lock range 23.9, 18.0 and 26.7 MHz).
- **The CS node still couples 0.55 and 0.60 fF more to one tank node than to the other** (core I
  to P, core Q to N) in the channel, where core Q's near risers are longer than core I's. It moves
  the phase by less than 0.03 deg in the copy above. Open, with the CS, INJ and TG totals.

## Benches

- `>` inside a `let` in a .control block is an output redirection in ngspice: it wrote files named
  after the expression. Fix: `gt`, `lt`, `ge`, `le`.
- **The wake post's exit code voided whole runs.** A record that never locked made the post exit
  non-zero, and the tool then dropped every figure of that run (supply current, stress). Fix: a
  record that never locks prints its other figures and no t_locked_ns (so the rows that need it
  fail as not measured); only a missing or garbled record exits non-zero. The same for the
  `qvco.phase` command line.
- **tune and pd printed nothing.** `meas ... when v(ip,in)=0` needs both nodes' difference as a
  saved vector (it was not), and `destroy all` between runs removed the first run's result. Fix:
  `let vd = v(ip)-v(in)` before the measure, and each run's figure kept in a shell variable.
- **Two design runs of one bench at once clobbered each other's folder** (`signoff sim` refuses the
  second). Fix: `--out` for each run.
- `signoff sim ... --corner tt` also ran the ten mismatch samples (three at a time), since the
  locked rows ask for them. Fix: `--samples 0` while designing (the Makefile's targets pass it).
- **`$core.$node` in a .control loop** reads the variable `core.` (ngspice takes the dot into the
  name). Fix: the loop runs over node names only, with the instance path written out.
- **`wrdata $inputdir/wave_$d.txt` wrote `wave_`**: ngspice read the variable `d.txt`. Fix: no
  extension after a variable.
- **`meas` prints its own `name = value` lines**, which signoff then judges as figures. Fix in the
  newer decks: results computed with vectors, or `meas` output sent to /dev/null.
- **A vector made by `let` after the first analysis vanished at the next one**: it belongs to that
  analysis's plot. Fix: make the vectors that span analyses before the first one.
- **`make quad` stopped after its first run.** `signoff sim` exits non-zero when a row is missed,
  so the slow_hot run never started. Fix: the target runs both and fails at the end if either
  missed a row.
- **A probe of a net that the deck does not save voids the run.** A copy of the wake deck for the
  split mismatch runs measured the tail gates without saving them, and signoff dropped every
  figure of those runs. Fix: the probed nets were added to its `.save` list.
- **The wake deck's probes of the core's inner nets did not exist on the extracted core.** Its
  netlist is flat, so the schematic's `xq.xcores.xi.tg` is `xi_tg` there, and the device_stress
  and tail-gate figures could not be read once the layout key was set. Fix: the probed nets (tail
  gate, tuning node, the six varactor nodes) are pins of qvco_core, and the qvco_cores level names
  them as the flat extraction does (XI_TG, XI_VT, XI_VP1 and so on), so that one probe name holds
  on the schematic and on the extracted core; nothing else connects to those pins.
- **The first names for those nets changed the drawn core.** Named TGI, VPI1 and so on, they no
  longer matched the patterns by which layout/qvco_cores.py picks its critical trunks, and the
  channel shrank from 34 to 27 columns (seen in the layout log of a CI run, which was stopped).
  Fix: the names of the flat extraction, which the script already used; the rebuilt GDS equals
  the previous one on every layer (a KLayout XOR).
- **The power-down operating point failed at slow_cold on the extracted core** (timestep too
  small at the first point; every figure of the pd run lost, and so the planted fault's check).
  The extracted core holds 22 nets that reach the rest only through capacitance, with no DC path;
  all 22 lie on rppd bodies (located in the GDS), one for each rppd (11 a core), so Magic
  extracts each body as a net of its own. Fix: `rshunt=1e12` in the macro's configuration gives
  every node 1e12 ohm to ground (at most 1.3 pA a node). The pd bench then gives 29.2, 0.68, 55.6
  and 1143.8 nA at tt, slow_cold, slow_hot and fast_hot; without it, 28.9, (no operating point),
  55.4 and 1143.5 nA at tt, slow_hot and fast_hot (`signoff sim` runs of the pd bench). The shunts
  add about 0.3 nA of supply current, which the row counts.
- **Every clock edge reached the co-simulated sequencer twice.** The adc_bridge between the
  bench clock and d_cosim had in_low 0.5 V and in_high 0.7 V, so each edge passed through the
  unknown state, and Verilog counts both 0 to x and x to 1 as a rising edge: READY rose at edge 2
  instead of edge 3 in a small test deck. Fix: the bridges switch at one threshold, half the
  supply (in_low = in_high).
- **The sequencer started from unknown state.** A d_cosim input that starts low gives Icarus no
  event, so RST_N held low from t = 0 never reset the registers (the state read x at the first
  edge in the same test deck). Fix: the wake bench holds RST_N high for 1 ns, then pulses it low
  for 2 ns.
- **d_cosim delayed every output by 1 ns** by default, so BIAS_EN followed ENABLE 1 ns late.
  Fix: `delay=10p` on the model card, and 10 ps on the input bridges.

## Model (qvco/model.py)

- **The model bench fails on the schematic core.** Without the drawn core's wiring the tanks run
  near 3.9 GHz, and benches/model_mismatch.sp found no crossing inside its measure window (`measure
  f_i ... out of interval`), so the command exited 2 and printed no figure (`signoff sim
  signoff/qvco.toml model --schematic`, tt, commit 16fff05). Not fixed: the model's rows are judged
  on the extracted core, and the datasheet's schematic column shows the model's rows as not
  measured.
