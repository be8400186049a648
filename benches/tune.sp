tune: stopstart_qvco frequency at the ends of the tuning range
* The macro wakes as in the wake bench, once at VTUNE 0.1 V and once at 1.1 V, and the frequency
* of differential I is read over 10 cycles from 80 ns, 57 ns after CORE_EN, once the bias and
* the tuning nodes have settled. The curve rises with VTUNE, so the ends are the extremes.
.include ../ip/qvco.sp
.include mixer_quad.sp
.include bdrv.sp
.param tclk=25n tc0=5n ten=2n vtune_v=0.6 iref_a=50u
.param t_en={tc0+ten} t_e1={tc0+tclk}

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
CDEC vdd 0 200p
VBEN vben 0 {vdd}

* control edges, reference and tuning voltage
VENA ena 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
VFST fst 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_e1} {vdd} {t_e1+100p} 0)
VCEN cen 0 pwl(0 0 {t_e1} 0 {t_e1+100p} {vdd})
XD1 ena bias_en vben 0 bdrv
XD2 fst fast vben 0 bdrv
XD3 cen core_en vben 0 bdrv
IREF vben iref pwl(0 0 {t_en} 0 {t_en+1n} {iref_a})
RREF vben iref 10meg
VTUN vtu 0 {vtune_v}
RTUN vtu vtune 1k

XQ vdd 0 iref vtune bias_en fast core_en ip in qp qn trip qvco

* loads
XLI ip in vben 0 mixer_quad
XLQ qp qn vben 0 mixer_quad

.option method=gear reltol=1e-4
.save v(ip) v(in)
.tran 4p 84n
.control
set num_threads=1
foreach vt 0.1 1.1
  alterparam vtune_v=$vt
  reset
  run
  let vd = v(ip)-v(in)
  meas tran ta when vd=0 rise=1 td=80n
  meas tran tb when vd=0 rise=11 td=80n
  let fr = 10/(tb-ta)/1e9
  set f_$vt = "$&fr"
  destroy all
end
let f01 = $f_0.1
let f11 = $f_1.1
let f_min_ghz = (f01 lt f11)*f01 + (f01 ge f11)*f11
let f_max_ghz = (f01 gt f11)*f01 + (f01 le f11)*f11
echo "f_vt01_ghz = $&f01"
echo "f_vt11_ghz = $&f11"
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
.endc
.end
