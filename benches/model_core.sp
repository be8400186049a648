model_core: core I's small-signal tank, its noise, the seed and the blanking timer, for the model
* The whole macro as in benches/model_wake.sp. Awake (awake=1, CORE_EN high from the start): the
* tail current, core I's differential tank impedance with the tails on and off (NB_TAIL forced to
* 0 V through ROFF), its noise at resonance, and the blanking timer's level, current and
* capacitance through VTD on the timer node. Then a wake-up with the tails held off: the seed's
* ring on core I and the timer's current while VTD holds the timer node at half its level.
.include ../ip/qvco.sp
.include mixer_quad.sp
.include bdrv.sp
.param tclk=25n tc0=5n ten=2n vtune_v=0.6 iref_a=50u
.param t_en={tc0+ten} t_e1={tc0+tclk}
.param awake=0 roff=1e12 rtd=1e12 vtd=0.3

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
CDEC vdd 0 200p
VBEN vben 0 {vdd}

* control edges: the wake bench's, or awake from the start with awake=1
VENA ena 0 pwl(0 {awake*vdd} {t_en} {awake*vdd} {t_en+100p} {vdd})
VFST fst 0 pwl(0 0 {t_en} 0 {t_en+100p} {(1-awake)*vdd} {t_e1} {(1-awake)*vdd} {t_e1+100p} 0)
VCEN cen 0 pwl(0 {awake*vdd} {t_e1} {awake*vdd} {t_e1+100p} {vdd})
XD1 ena bias_en vben 0 bdrv
XD2 fst fast vben 0 bdrv
XD3 cen core_en vben 0 bdrv

* reference and tuning voltage
IREF vben iref pwl(0 {awake*iref_a} {t_en} {awake*iref_a} {t_en+1n} {iref_a})
RREF vben iref 10meg
VTUN vtu 0 {vtune_v}
RTUN vtu vtune 1k

XQ vdd 0 iref vtune bias_en fast core_en ip in qp qn trip qvco

* loads
XLI ip in vben 0 mixer_quad
XLQ qp qn vben 0 mixer_quad
XTRP trb trip vben vben sg13_lv_pmos w=1u l=0.13u
XTRN trb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u

* probes: differential current into core I's tank, tails off, blanking timer node
IINJ xq.in_t xq.ip_t dc 0 ac 1
VOFF xq.nb_tail nboff 0
ROFF nboff 0 {roff}
VTD xq.xdet.td tdf dc {vtd} ac 1
RTD tdf 0 {rtd}

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = 0.5*vddc

* awake operating point
echo "model_core: awake"
alterparam awake=1
reset
save all
op
let itail_a = -(i(l.xq.xlip.l1) + i(l.xq.xlin.l1))
echo "tail_current_a = $&itail_a"

* tank impedance and noise, tails on
echo "model_core: tank, tails on"
save v(xq.ip_t) v(xq.in_t) v(ip) v(in)
ac lin 401 2.6g 4.0g
let z = v(xq.ip_t) - v(xq.in_t)
let buffer_gain = (v(ip) - v(in))/z
let yim = imag(1/z)
meas ac f_on when yim=0 rise=1
wrdata $inputdir/tank_on z buffer_gain
echo "noise_f_hz = $&f_on"
noise v(xq.ip_t, xq.in_t) iinj lin 1 $&f_on $&f_on
let sv = onoise_spectrum^2
echo "noise_v2_hz = $&sv"

* tank impedance, tails off
echo "model_core: tank, tails off"
alterparam roff=1
reset
save v(xq.ip_t) v(xq.in_t)
ac lin 401 2.6g 4.0g
let z = v(xq.ip_t) - v(xq.in_t)
wrdata $inputdir/tank_off z
alterparam roff=1e12

* blanking timer: the level that releases TRIP, then current and capacitance at half of it
echo "model_core: blanking timer"
alterparam rtd=1e-3
reset
save all
dc vtd 0 $&vddc 5m
meas dc v_trip when v(xq.xdet.rdyn)=$&vh fall=1
echo "timer_level_v = $&v_trip"
let v_half = v_trip/2
set vtd_half = "$&v_half"
alterparam vtd=$vtd_half
reset
op
let itd = i(vtd)
echo "timer_current_a = $&itd"
ac lin 1 10meg 10meg
let ctd = imag(-i(vtd))/(2*pi*1e7)
echo "timer_cap_f = $&ctd"

* wake-up with the tails held off
echo "model_core: seed and timer"
alterparam awake=0
alterparam roff=1
reset
save v(bias_en) v(core_en) v(xq.xdet.enn) v(xq.seed_i) v(xq.ip_t) v(xq.in_t) i(vtd)
tran 5p 60n
meas tran t_ben when v(bias_en)=$&vh rise=1
meas tran t_ce when v(core_en)=$&vh rise=1
meas tran t_enn when v(xq.xdet.enn)=$&vh fall=1
meas tran t_seed when v(xq.seed_i)=$&vh rise=1
let vd = v(xq.ip_t) - v(xq.in_t)
let t_ring = t_seed + 0.6e-9
meas tran seed_pk max vd from=$&t_seed to=$&t_ring
meas tran seed_tr min vd from=$&t_seed to=$&t_ring
let lead_ns = (t_ce - t_ben)*1e9
let seed_delay_ns = (t_seed - t_ce)*1e9
let seed_amp_v = (seed_pk - seed_tr)/2
echo "lead_ns = $&lead_ns"
echo "bias_en_s = $&t_ben"
echo "timer_reset_s = $&t_enn"
echo "seed_delay_ns = $&seed_delay_ns"
echo "seed_amp_v = $&seed_amp_v"
let timer_current = i(vtd)
wrdata $inputdir/timer timer_current
.endc
.end
