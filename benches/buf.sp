* buf: a pair of qvco_buf (IN+, IN-) driven from the tank, into the mixer gate load (R8) and the
* detector input; a third qvco_buf in power-down (NB_BUF = 0, IN = VDD) for its leakage.
* Figures: swing_vppd, gain, delay_ps at the switch gates (xlq.sgp, xlq.sgn); out_cm_v, sink_vds_min_mv at OUT;
* ibuf_ma (one buffer's VDD current); quad_src_v, quad_sink_vds_v (mixer tail sink, R8); cin_ff
* (small-signal, one side); ipd_na (power-down VDD current of one buffer); vgb_peak_v, vgs_peak_v.
.include ../ip/qvco_buf.sp
.include mixer_quad.sp
.param fo=3.143g apk=0.43 rs=225
VDD vdd 0 {vdd}
* per-buffer supply sense (0 V)
VSP vdd vddp 0
VSN vdd vddn 0
* tank nodes: DC = VDD (centre tap), 0.43 V peak per side, opposite phase, 225 ohm per side
VIP sp 0 dc {vdd} ac 1 sin({vdd} {apk} {fo} 0 0 0)
VIN sn 0 dc {vdd} ac 1 180 sin({vdd} {apk} {fo} 0 0 180)
RSP sp inp {rs}
RSN sn inn {rs}
* NB_BUF from a bench unit diode at 50 uA
IB vdd nb 50u
XUB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u
* DUT
XBP vddp 0 inp outp nb qvco_buf
XBN vddn 0 inn outn nb qvco_buf
* loads: mixer gate load and 15 fF for the detector input
XLQ outp outn vdd 0 mixer_quad
CDP outp 0 15f ; detector input (qvco_det), bench stand-in
CDN outn 0 15f
* power-down copy: NB_BUF = 0, IN = VDD
VSPD vdd vddpd 0
XPD vddpd 0 vdd outpd 0 qvco_buf
XLPD outpd outpd vdd 0 mixer_quad
CDPD outpd 0 15f
.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn) v(xlq.sgp) v(xlq.sgn) v(xlq.sa) v(xlq.sb) i(vsp) i(vspd) i(vip)
.control
set num_threads=1
* input capacitance per side, small-signal at the operating point: Im(Y_in) / w at the IN node
ac lin 1 3.143g 3.143g
let cinv = 1e15*imag(-i(vip)/v(inp))/(2*pi*3.143e9)
let cin_ff = cinv
echo "cin_ff = $&cin_ff"
* 10 ns to settle; keep the last 8 LO cycles, resampled on a uniform 0.5 ps grid for averages
let nper = 8
let tstop = 10e-9
let tstart = tstop - nper / 3.143e9
tran 0.5p $&tstop $&tstart
linearize
let vd = v(xlq.sgp) - v(xlq.sgn)
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
* fundamental of input and switch-gate differentials; delay from their phase difference
let wt = 2 * pi * 3.143e9 * time
let ai = mean(vi * sin(wt))
let bi = mean(vi * cos(wt))
let ao = mean(vd * sin(wt))
let bo = mean(vd * cos(wt))
let dphi = atan((ai * bo - bi * ao) / (ai * ao + bi * bo))
let swing_vppd = vecmax(vd) - vecmin(vd)
let buf_out_vppd = vecmax(vo) - vecmin(vo)
let gain = swing_vppd / (vecmax(vi) - vecmin(vi))
let out_cm_v = (mean(v(outp)) + mean(v(outn))) / 2
let m1 = vecmin(v(outp))
let m2 = vecmin(v(outn))
let sink_vds_min_mv = 1000 * (m1 + m2 - abs(m1 - m2)) / 2
let ibuf_ma = 1000 * mean(i(vsp))
let quad_src_v = mean(v(xlq.sa))
let q1 = vecmin(v(xlq.sa))
let q2 = vecmin(v(xlq.sb))
let quad_sink_vds_v = (q1 + q2 - abs(q1 - q2)) / 2
let delay_ps = -1e12 * dphi / (2 * pi * 3.143e9)
* power-down buffer (NB_BUF = 0, IN = VDD): its VDD current averaged over the kept transient window
let ipd_na = 1e9 * mean(i(vspd))
echo "swing_vppd = $&swing_vppd"
echo "buf_out_vppd = $&buf_out_vppd"
echo "gain = $&gain"
echo "out_cm_v = $&out_cm_v"
echo "sink_vds_min_mv = $&sink_vds_min_mv"
echo "ibuf_ma = $&ibuf_ma"
echo "quad_src_v = $&quad_src_v"
echo "quad_sink_vds_v = $&quad_sink_vds_v"
echo "delay_ps = $&delay_ps"
echo "ipd_na = $&ipd_na"
* stress on the follower (R7 style): peak gate-to-bulk (bulk at VSS) and gate-to-source
let vgb_peak_v = vecmax(v(inp))
let vgs_peak_v = vecmax(v(inp) - v(outp))
echo "vgb_peak_v = $&vgb_peak_v"
echo "vgs_peak_v = $&vgs_peak_v"
.endc
.end
