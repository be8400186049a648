tunecurve: stopstart_qvco frequency against VTUNE, one slow ramp
* The macro wakes as in the wake bench with VTUNE at 0.1 V. From 80 ns VTUNE ramps to 1.1 V over
* 200 ns and then holds for 60 ns. The ramp (5 mV/ns) is slow against the tank's amplitude settling,
* so the frequency read cycle by cycle is the static curve. The varactor gates lag the pin through
* the bench's 1 kohm and the cores' own filters, so the curve is read against the cores' filtered
* tuning nodes (XI_VT and XQ_VT), which carry no DC current and equal VTUNE when static.
.include ../ip/qvco.sp
.include mixer_quad.sp
.include bdrv.sp
.param tclk=25n tc0=5n ten=2n iref_a=50u vt_lo=0.1 vt_hi=1.1 t_r0=80n t_r1=280n
.param t_en={tc0+ten} t_e1={tc0+tclk}

* supplies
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

* reference and tuning ramp
IREF vben iref pwl(0 0 {t_en} 0 {t_en+1n} {iref_a})
RREF vben iref 10meg
VTUN vtu 0 pwl(0 {vt_lo} {t_r0} {vt_lo} {t_r1} {vt_hi})
RTUN vtu vtune 1k

XQ vdd 0 iref vtune bias_en fast core_en ip in qp qn trip qvco

* loads
XLI ip in vben 0 mixer_quad
XLQ qp qn vben 0 mixer_quad

.option method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn) v(vtune) v(xq.xcores.xi_vt) v(xq.xcores.xq_vt)
.tran 5p 340n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $inputdir/wave.txt v(vtune) v(xq.xcores.xi_vt) v(xq.xcores.xq_vt) v(ip) v(in) v(qp) v(qn)

* Read both ends while VTUNE is held, over ten cycles each: just before the ramp and at the end.
let vd = v(ip)-v(in)
meas tran ta when vd=0 rise=1 td=70n
meas tran tb when vd=0 rise=11 td=70n
let f_lo_ghz = 10/(tb-ta)/1e9
meas tran vt_lo avg v(xq.xcores.xi_vt) from=70n to=80n
echo "f_lo_ghz = $&f_lo_ghz"
echo "vt_lo_v = $&vt_lo"
meas tran te when vd=0 rise=1 td=330n
meas tran tf when vd=0 rise=11 td=330n
let f_hi_ghz = 10/(tf-te)/1e9
meas tran vt_hi avg v(xq.xcores.xi_vt) from=330n to=340n
echo "f_hi_ghz = $&f_hi_ghz"
echo "vt_hi_v = $&vt_hi"
.endc
.end
