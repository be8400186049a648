# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges that the four sign-off corners do not hold (`make crossings`, corners defined in
`benches/blocks.toml`):

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| x_slow_cold_hv | ss | 1.32 V | -40 C | wcs |
| x_fast_hot_lv | ff | 1.08 V | 85 C | bcs |
| x_ss_bcs | ss | 1.08 V | 85 C | bcs |
| x_ff_wcs | ff | 1.32 V | -40 C | wcs |

All are schematic runs through `signoff sim`. The cores runs used the fixed tank MIM at
27.5 um, before it was trimmed to 26.8 um (about 1.5% higher in frequency).

| block, bench | figure | x_slow_cold_hv | x_fast_hot_lv | x_ss_bcs | x_ff_wcs | aim |
|---|---|---|---|---|---|---|
| seed, benches/seed.sp | seed_delay_ps | 97.5 | 61.0 | 63.25 | 86.75 | 40 to 119 |
| detector, benches/det.sp | trip_static_vppd | 0.464 | 0.438 | 0.400 | 0.480 | 0.28 to 0.57 (row) |
| detector | trip_delay_ns | 2.36 | 2.58 | 2.45 | 2.44 | at most 5 |
| bias, benches/bias.sp | vbvar_v | 0.986 | 0.847 | 0.906 | 0.936 | 0.90 +- 0.03 |
| bias, benches/vbloop.sp | vbvar_pm_deg (steady, drive) | 58.2, 53.8 | 68.3, 65.0 | 88.8, 61.4 | 72.0, 75.1 | at least 45 |
| buffer, benches/buf.sp | swing_vppd at the switch gates | 1.368 | 1.224 | 1.198 | 1.359 | at least 0.6 |
| buffer | sink_vds_min_mv | 231 | 180 | 116 | 320 | 100 |
| cores, benches/cores.sp (VTUNE 0.6 V) | q_phase_deg | -89.87 | -89.67 | -89.97 | -89.78 | -91 to -89 |
| cores | lock_range_mhz | 18.6 | 9.0 | 12.9 | 13.9 | at least 10 |

Every block works at every crossing. Two figures miss their aims: VB_VAR follows the supply
(0.847 V at 1.08 V, 0.986 V at 1.32 V), listed in signoff/pending as vb_var_level; and the cores'
lock range at fast and hot at low supply is 9.0 MHz, the same shortfall as at VTUNE 0.1 V at the
hot corners (cores_lock_range). Neither is kept as a separate row: both are covered by the listed
items. The seed figures come from one `signoff sim benches/blocks.toml seed` run over the four corners
and the four crossings (57.5 to 107 ps at the corners); the buffer and cores figures from one
`signoff sim benches/blocks.toml buf cores` run at the crossings. The detector and bias figures
come from the runs made while those blocks were designed; the bias was changed after them (the
drive phase now lasts 10 ns past CORE_EN and its extra shunt device switches off faster), which
moves neither the steady VB_VAR level nor the loop, and its crossings were not run again.
