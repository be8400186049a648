pd: stopstart_qvco supply current in power-down, bench reference off
* BIAS_EN, FAST and CORE_EN held low through bench CMOS drivers, IREF's bench source off (0 A
* through 10 Mohm), VTUNE at 0.1 and at 1.1 V through 1 kohm, outputs into the mixer gate loads.
* The macro's supply current is averaged over 100 to 300 ns of a transient (no operating point
* alone: a failed one turns silently into a transient one); the worse of the two is the figure.
* The bench drivers and loads run from their own supply.
.include ../ip/qvco.sp
.include mixer_quad.sp
.include bdrv.sp
.param vtune_v=0.1
VSUP vdd 0 {vdd}
VBEN vben 0 {vdd}
VOFF off 0 0
XD1 off bias_en vben 0 bdrv
XD2 off fast vben 0 bdrv
XD3 off core_en vben 0 bdrv
IREF vben iref 0
RREF vben iref 10meg
VTUN vtu 0 {vtune_v}
RTUN vtu vtune 1k
XQ vdd 0 iref vtune bias_en fast core_en ip in qp qn trip qvco
XLI ip in vben 0 mixer_quad
XLQ qp qn vben 0 mixer_quad
.option method=gear reltol=1e-4
.save i(VSUP)
.tran 1n 300n
.control
set num_threads=1
* one transient per tuning voltage; each average is kept in a shell variable across the runs
foreach vt 0.1 1.1
  alterparam vtune_v=$vt
  reset
  run
  meas tran ia avg i(VSUP) from=100n to=300n
  let iu = -ia*1e6
  set i_$vt = "$&iu"
  destroy all
end
let i01 = $i_0.1
let i11 = $i_1.1
let idd_ua = (i01 gt i11)*i01 + (i01 le i11)*i11
echo "idd_vt01_ua = $&i01"
echo "idd_vt11_ua = $&i11"
echo "idd_ua = $&idd_ua"
.endc
.end
