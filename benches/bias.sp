* bias: qvco_bias wake-up, drive release at the CORE_EN edge, steady state and power-down, into
* bench copies of its real consumers (cores with 36-unit tails, R_b 300 ohm, Cc 1 pF, keeper;
* four buffer sinks; detector sources; the cores' varactor-bias network on VB_VAR).
* Timeline: power-down until T0 = 2 ns (IREF off: ipd_na); at T0 BIAS_EN and FAST rise and IREF
* ramps to 50 uA in 1 ns. X1: FAST falls and CORE_EN rises at 25 ns (T0 + 23 ns, edge 1); at
* CORE_EN the far side of Cc (the other core's common-source node) steps 0.85 -> 0.6 V in 0.3 ns.
* X2 (late ENABLE): the same edge 10 ns after BIAS_EN. Final values are read at the end (2.5 us),
* after the R_f C_f filter (~0.4 us) has relaxed.

.include ../ip/qvco_bias.sp

.param T0=2n te1=25n te2=12n

VDD vdd 0 {vdd}
* block supplies through ammeters (IREF is supplied separately, straight from vdd)
VM1 vdd vdd1 0
VM2 vdd vdd2 0

* ---- logic drive: 100 ps edges, 100 ohm source ----
VEN ens 0 PWL(0 0 {T0} 0 {T0+100p} {vdd})
REN1 ens en1 100
REN2 ens en2 100
VF1 fs1 0 PWL(0 0 {T0} 0 {T0+100p} {vdd} {te1} {vdd} {te1+100p} 0)
RF1 fs1 fast1 100
VF2 fs2 0 PWL(0 0 {T0} 0 {T0+100p} {vdd} {te2} {vdd} {te2+100p} 0)
RF2 fs2 fast2 100
* CORE_EN (bench: drives the bench tail switches directly) and the Cc far-side step
VCE1 ce1 0 PWL(0 0 {te1} 0 {te1+100p} {vdd})
VCE2 ce2 0 PWL(0 0 {te2} 0 {te2+100p} {vdd})
VCS1 cs1 0 PWL(0 0.85 {te1} 0.85 {te1+300p} 0.6)
VCS2 cs2 0 PWL(0 0.85 {te2} 0.85 {te2+300p} 0.6)
* ---- reference current: 0 in power-down, 1 ns ramp at T0 ----
IR1 vdd iref1 PWL(0 0 {T0} 0 {T0+1n} 50u)
IR2 vdd iref2 PWL(0 0 {T0} 0 {T0+1n} 50u)

X1 vdd1 0 iref1 en1 fast1 nt1 nbb1 nbd1 vbv1 qvco_bias
X2 vdd2 0 iref2 en2 fast2 nt2 nbb2 nbd2 vbv2 qvco_bias

* ---- consumers (bench copies) ----
* tail drains (~0.6 V: the cores' common-source node once running); core I of X1 on its own ammeter
VDR1 dr1 0 0.6
VDRO dro 0 0.6
* buffer sink drains (~0.55 V) and detector drains (~0.6 V)
VBS1 bsd1 0 0.55
VBO bod 0 0.55
VDT dtd 0 0.6

.subckt tailload NB TG DR CS CE
* one core's tail: R_b, Cc to the other core's CS node, 36 unit devices, series switch, keeper
XRB NB TG 0 rppd w=2u l=2u
XCC CS TG cap_cmim w=26u l=26u
XT DR TG S 0 sg13_lv_nmos w=72u l=0.5u ng=36
XS S CE 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
XK DR NB 0 0 sg13_lv_nmos w=2u l=0.5u
.ends
.subckt varload VB VT
* one core's varactor bias: string VB - 2k - T2 - 2k - T3 - 3.2k - VSS; each tap carries 2 pF
* and feeds two varactor nodes through 2 kohm, each node 2 pF to the tank (VT)
XR1 VB T2 0 rppd w=0.5u l=3.9u
XR2 T2 T3 0 rppd w=0.5u l=3.9u
XR3 T3 0 0 rppd w=0.5u l=6.2u
XC1 VB 0 cap_cmim w=36u l=36u
XC2 T2 0 cap_cmim w=36u l=36u
XC3 T3 0 cap_cmim w=36u l=36u
XRA1 VB A1 0 rppd w=0.5u l=3.9u
XRA2 VB A2 0 rppd w=0.5u l=3.9u
XRB1 T2 B1 0 rppd w=0.5u l=3.9u
XRB2 T2 B2 0 rppd w=0.5u l=3.9u
XRC1 T3 C1 0 rppd w=0.5u l=3.9u
XRC2 T3 C2 0 rppd w=0.5u l=3.9u
XCA1 A1 VT cap_cmim w=36u l=36u
XCA2 A2 VT cap_cmim w=36u l=36u
XCB1 B1 VT cap_cmim w=36u l=36u
XCB2 B2 VT cap_cmim w=36u l=36u
XCC1 C1 VT cap_cmim w=36u l=36u
XCC2 C2 VT cap_cmim w=36u l=36u
.ends

XLI1 nt1 tgi1 dr1 cs1 ce1 tailload
XLQ1 nt1 tgq1 dro cs1 ce1 tailload
XLI2 nt2 tgi2 dro cs2 ce2 tailload
XLQ2 nt2 tgq2 dro cs2 ce2 tailload
* four buffer sinks (24 units each); the first one on its own ammeter
XB1A bsd1 nbb1 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB1B bod nbb1 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB1C bod nbb1 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB1D bod nbb1 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB2A bod nbb2 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB2B bod nbb2 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB2C bod nbb2 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
XB2D bod nbb2 0 0 sg13_lv_nmos w=48u l=0.5u ng=24
* detector sources: 4 units
XD1 dtd nbd1 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
XD2 dtd nbd2 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
* varactor-bias network, both cores (X1's on its own ammeter: ibias_ua leaves its current out)
VLD1 vbv1 vbl1 0
XV1I vbl1 vdd varload
XV1Q vbl1 vdd varload
XV2I vbv2 vdd varload
XV2Q vbv2 vdd varload

.option method=gear reltol=1e-4
.save v(nt1) v(nbb1) v(nbd1) v(vbv1) v(tgi1) v(tgq1) v(tgi2) v(vbv2)
.save v(xv2i.a1) v(xv2i.b1) v(xv2i.c1)
.save i(VM1) i(VDR1) i(VBS1) i(VLD1)

.control
set num_threads=1
tran 50p 2.5u 0 0.5n
* uniform 50 ps grid from here on: indices are times (k = t / 50 ps)
linearize
let dt = 50e-12
let kT0 = 2e-9/dt
let kE1 = 25e-9/dt
let kE2 = 12e-9/dt
let kend = length(time) - 1
* ---- final values: mean of the last 50 ns ----
let kf = kend - 1000
let fti = mean(v(nt1)[kf,kend])
let fbb = mean(v(nbb1)[kf,kend])
let fbd = mean(v(nbd1)[kf,kend])
let fvb = mean(v(vbv1)[kf,kend])
let fgi = mean(v(tgi1)[kf,kend])
let fgq = mean(v(tgq1)[kf,kend])
let fgi2 = mean(v(tgi2)[kf,kend])
let fvb2 = mean(v(vbv2)[kf,kend])
* ---- 1 % settling before edge 1: last instant any of the six nets is outside 1 % ----
let bad = abs(v(nt1)/fti - 1) gt 0.01
let bad = bad + (abs(v(nbb1)/fbb - 1) gt 0.01) + (abs(v(nbd1)/fbd - 1) gt 0.01)
let bad = bad + (abs(v(tgi1)/fgi - 1) gt 0.01) + (abs(v(tgq1)/fgq - 1) gt 0.01)
let bad = bad + (abs(v(vbv1)/fvb - 1) gt 0.01)
let badw = bad[0,kE1]
let timew = time[0,kE1]
let t_settle_ns = 1e9*(vecmax((badw gt 0)*timew) + dt - 2e-9)
* ---- tail-gate error at edge 1 and 5 ns later; VB_VAR error at edge 1 ----
let tg_err_e1_pct = 100*(v(tgi1)[kE1]/fgi - 1)
let tg_err_e1p5_pct = 100*(v(tgi1)[kE1 + 100]/fgi - 1)
let vb_var_err_pct = 100*(v(vbv1)[kE1]/fvb - 1)
* ---- after the edge: largest NB_BUF excursion (next 35 ns), tail gate once the drive has let
* go (5 to 200 ns after the edge), VB_VAR from 20 ns after ENABLE to the end ----
let kk = kE1 + 700
let nb_buf_kick_pct = 100*vecmax(abs(v(nbb1)[kE1,kk]/fbb - 1))
let kh1 = kE1 + 100
let kh2 = kE1 + 4000
let tg_hold_pct = 100*vecmax(abs(v(tgi1)[kh1,kh2]/fgi - 1))
let kv = kT0 + 400
let vb_var_hold_pct = 100*vecmax(abs(v(vbv1)[kv,kend]/fvb - 1))
* ---- late ENABLE (X2): edge 10 ns after BIAS_EN ----
let tg_err_e1_pct_late = 100*(v(tgi2)[kE2]/fgi2 - 1)
let tg_err_e1p5_pct_late = 100*(v(tgi2)[kE2 + 100]/fgi2 - 1)
let vb_var_err_pct_late = 100*(v(vbv2)[kE2]/fvb2 - 1)
* ---- steady state (last 100 ns) and power-down (before T0, IREF off) currents ----
* ---- VB_VAR into the varactor network: error 10 ns after BIAS_EN (X2, at its edge), worst
* varactor node then, and the largest move within 30 ns after FAST falls (both benches) ----
let fa = mean(v(xv2i.a1)[kf,kend])
let fb = mean(v(xv2i.b1)[kf,kend])
let fc = mean(v(xv2i.c1)[kf,kend])
let vbvar_v = fvb
let vbvar_err10_pct = 100*(v(vbv2)[kE2]/fvb2 - 1)
let ea = 100*(v(xv2i.a1)[kE2]/fa - 1)
let eb = 100*(v(xv2i.b1)[kE2]/fb - 1)
let ec = 100*(v(xv2i.c1)[kE2]/fc - 1)
let vtap_err10_pct = ea
if abs(eb) > abs(vtap_err10_pct)
  let vtap_err10_pct = eb
end
if abs(ec) > abs(vtap_err10_pct)
  let vtap_err10_pct = ec
end
let kq = kE2 + 600
let kick2 = 100*vecmax(abs(v(vbv2)[kE2,kq] - v(vbv2)[kE2]))/fvb2
let kq = kE1 + 600
let kick1 = 100*vecmax(abs(v(vbv1)[kE1,kq] - v(vbv1)[kE1]))/fvb
let vbvar_kick_pct = kick1
if kick2 > kick1
  let vbvar_kick_pct = kick2
end
let k5 = kend - 2000
let i_tail_ma = -1e3*mean(i(VDR1)[k5,kend])
let i_buf_ma = -1e3*mean(i(VBS1)[k5,kend])
let ivbvar_ua = 1e6*mean(i(VLD1)[k5,kend])
let ibias_ua = 1e6*mean(i(VM1)[k5,kend]) - ivbvar_ua
let k6 = 0.2e-9/dt
let k7 = 1.8e-9/dt
let ipd_na = 1e9*mean(i(VM1)[k6,k7])
let nb_tail_v = fti
let nb_buf_v = fbb
let vb_var_v = fvb
echo "t_settle_ns = $&t_settle_ns"
echo "tg_err_e1_pct = $&tg_err_e1_pct"
echo "tg_err_e1p5_pct = $&tg_err_e1p5_pct"
echo "tg_hold_pct = $&tg_hold_pct"
echo "nb_buf_kick_pct = $&nb_buf_kick_pct"
echo "nb_tail_v = $&nb_tail_v"
echo "nb_buf_v = $&nb_buf_v"
echo "vb_var_v = $&vb_var_v"
echo "vb_var_err_pct = $&vb_var_err_pct"
echo "vb_var_hold_pct = $&vb_var_hold_pct"
echo "i_tail_ma = $&i_tail_ma"
echo "i_buf_ma = $&i_buf_ma"
echo "ibias_ua = $&ibias_ua"
echo "ivbvar_ua = $&ivbvar_ua"
echo "ipd_na = $&ipd_na"
echo "tg_err_e1_pct_late = $&tg_err_e1_pct_late"
echo "tg_err_e1p5_pct_late = $&tg_err_e1p5_pct_late"
echo "vb_var_err_pct_late = $&vb_var_err_pct_late"
echo "vbvar_v = $&vbvar_v"
echo "vbvar_err10_pct = $&vbvar_err10_pct"
echo "vtap_err10_pct = $&vtap_err10_pct"
echo "vbvar_kick_pct = $&vbvar_kick_pct"
.endc
.end
