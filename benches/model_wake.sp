model_wake: the whole macro from power-down to TRIP, for the model's comparison
* As benches/wake.sp with bench-timed edges: ENABLE ten after a rising edge of the 40 MHz clock,
* CORE_EN and FAST's fall at the ce_edge-th edge after it. Each run stops once TRIP is high. The
* first has CORE_EN at the next edge, as the wake bench; the second two edges later, after the
* detector's blanking has ended, so that CORE_EN to TRIP is the growth and the detector alone.
* A run that sees no TRIP ends 80 ns (first) or 30 ns (second) after CORE_EN.
.include ../ip/qvco.sp
.include mixer_quad.sp
.include bdrv.sp
.param tclk=25n tc0=5n ten=2n vtune_v=0.6 iref_a=50u ce_edge=1
.param t_en={tc0+ten} t_e1={tc0+ce_edge*tclk}

* supplies: the macro's own through 0.5 ohm and 200 pF, the bench's apart
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
CDEC vdd 0 200p
VBEN vben 0 {vdd}

* control edges
VENA ena 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
VFST fst 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_e1} {vdd} {t_e1+100p} 0)
VCEN cen 0 pwl(0 0 {t_e1} 0 {t_e1+100p} {vdd})
XD1 ena bias_en vben 0 bdrv
XD2 fst fast vben 0 bdrv
XD3 cen core_en vben 0 bdrv

* reference and tuning voltage
IREF vben iref pwl(0 0 {t_en} 0 {t_en+1n} {iref_a})
RREF vben iref 10meg
VTUN vtu 0 {vtune_v}
RTUN vtu vtune 1k

XQ vdd 0 iref vtune bias_en fast core_en ip in qp qn trip qvco

* loads
XLI ip in vben 0 mixer_quad
XLQ qp qn vben 0 mixer_quad
XTRP trb trip vben vben sg13_lv_pmos w=1u l=0.13u
XTRN trb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(core_en) v(trip)
.control
set num_threads=1
let vh = 0.5*vddc
let vstop = 0.9*vddc

* CORE_EN at the next edge
* A run without TRIP leaves t_trip at 0, so its time prints negative.
echo "model_wake: blanking run"
stop when v(trip) > $&vstop
tran 5p 110n
meas tran t_ce when v(core_en)=$&vh rise=1
let t_trip = 0
meas tran t_trip when v(trip)=$&vh rise=1
let t_end = time[length(time)-1]
let wake_ns = (t_trip - t_ce)*1e9
echo "blanking_run_end_s = $&t_end"
echo "blanking_run_ns = $&wake_ns"
delete all
destroy all

* CORE_EN two edges later
echo "model_wake: growth run"
alterparam ce_edge=2
reset
stop when v(trip) > $&vstop
tran 5p 85n
meas tran t_ce when v(core_en)=$&vh rise=1
let t_trip = 0
meas tran t_trip when v(trip)=$&vh rise=1
let t_end = time[length(time)-1]
let wake_ns = (t_trip - t_ce)*1e9
echo "growth_run_end_s = $&t_end"
echo "growth_run_ns = $&wake_ns"
.endc
.end
