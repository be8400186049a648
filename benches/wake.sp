wake: stopstart_qvco from power-down to locked quadrature
* The sequencer (rtl/qvco_seq.sv, compiled to build/qvco_seq.vvp) runs in Icarus through d_cosim on
* the 40 MHz bench clock. ENABLE is launched the time ten (2 ns) after a rising edge; BIAS_EN and
* FAST follow it, CORE_EN rises and FAST falls at the next edge, READY comes from the synchronised
* TRIP. Its outputs pass bench CMOS drivers into the macro; VTUNE comes through 1 kohm; each phase
* pair drives a mixer switching quad. The post (qvco.wake_post) reads wave.txt.
.include ../ip/qvco.sp
.include mixer_quad.sp
.include bdrv.sp
.param tclk=25n tc0=5n ten=2n vtune_v=0.6 iref_a=50u
.param t_en={tc0+ten}

* supplies: the macro's own through 0.5 ohm and 200 pF, the bench's apart
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
CDEC vdd 0 200p
VBEN vben 0 {vdd}

* clock, reset and ENABLE with 100 ps edges
* Pulse RST_N low after t = 0: an input that starts low gives the Verilog side no reset edge.
VCLK clk 0 pulse(0 {vdd} {tc0} 100p 100p {tclk/2-100p} {tclk})
VRST rstn 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
VENA ena 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})

* sequencer between bridges at half the supply
AIN [clk rstn ena trip] [d_clk d_rstn d_ena d_trip] seq_in
ASEQ [d_clk d_rstn d_ena d_trip] [d_bias_en d_fast d_core_en d_ready d_fault] qvco_seq
AOUT [d_bias_en d_fast d_core_en d_ready d_fault] [ben fst cen ready fault] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model qvco_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/qvco_seq.vvp"] delay=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
XD1 ben bias_en vben 0 bdrv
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
.save v(ena) v(core_en) v(ready) v(fault) v(ip) v(in) v(qp) v(qn) v(xli.sgp) v(xli.sgn) v(xlq.sgp) v(xlq.sgn)
+ i(VSUP) v(vdd) v(xq.ip_t) v(xq.in_t) v(xq.qp_t) v(xq.qn_t) v(xq.xcores.csi) v(xq.xcores.csq)
+ v(xq.xcores.xi_tg) v(xq.xcores.ens) v(xq.seed_i)
+ v(xq.xcores.xi_vt) v(xq.xcores.xi_vp1) v(xq.xcores.xi_vp2) v(xq.xcores.xi_vp3)
+ v(xq.xcores.xi_vn1) v(xq.xcores.xi_vn2) v(xq.xcores.xi_vn3)
+ v(xq.xcores.xq_vt) v(xq.xcores.xq_vp1) v(xq.xcores.xq_vp2) v(xq.xcores.xq_vp3)
+ v(xq.xcores.xq_vn1) v(xq.xcores.xq_vn2) v(xq.xcores.xq_vn3)
.tran 5p 130n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $inputdir/wave.txt v(ena) v(core_en) v(ready) v(fault) v(ip) v(in) v(qp) v(qn) v(xli.sgp) v(xli.sgn) v(xlq.sgp) v(xlq.sgn)

* supply current once awake
meas tran idd_a avg i(VSUP) from=120n to=130n
let idd_ma = -idd_a*1e3
echo "idd_ma = $&idd_ma"

* Take the largest voltage across a device on the nodes that leave the rails: the pair and the
* buffer followers on the tanks, the varactors between their nodes and gates. VDD bounds the rest.
let s1 = abs(v(xq.ip_t) - v(xq.in_t))
let s2 = abs(v(xq.qp_t) - v(xq.qn_t))
let s3 = abs(v(xq.ip_t) - v(xq.xcores.csi))
let s4 = abs(v(xq.in_t) - v(xq.xcores.csi))
let s5 = abs(v(xq.qp_t) - v(xq.xcores.csq))
let s6 = abs(v(xq.qn_t) - v(xq.xcores.csq))
let s7 = abs(v(xq.ip_t) - v(ip))
let s8 = abs(v(xq.in_t) - v(in))
let s9 = abs(v(xq.qp_t) - v(qp))
let s10 = abs(v(xq.qn_t) - v(qn))
let sm = abs(v(vdd))
foreach k 1 2 3 4 5 6 7 8 9 10
  let sm = (s$k gt sm)*s$k + (s$k le sm)*sm
end
foreach t ip_t in_t qp_t qn_t
  let s = abs(v(xq.$t) - v(vdd))
  let sm = (s gt sm)*s + (s le sm)*sm
end
foreach node xi_vp1 xi_vp2 xi_vp3 xi_vn1 xi_vn2 xi_vn3
  let s = abs(v(xq.xcores.$node) - v(xq.xcores.xi_vt))
  let sm = (s gt sm)*s + (s le sm)*sm
end
foreach node xq_vp1 xq_vp2 xq_vp3 xq_vn1 xq_vn2 xq_vn3
  let s = abs(v(xq.xcores.$node) - v(xq.xcores.xq_vt))
  let sm = (s gt sm)*s + (s le sm)*sm
end
let vstress_v = vecmax(sm)
echo "vstress_v = $&vstress_v"

* tail gate at the CORE_EN edge against its settled value; seed against the tail switch gates
meas tran nbt_e1 find v(xq.xcores.xi_tg) when v(core_en)=0.6 rise=1
meas tran nbt_end avg v(xq.xcores.xi_tg) from=120n to=130n
let tail_gate_err_pct = 100*(nbt_e1-nbt_end)/nbt_end
echo "tail_gate_err_pct = $&tail_gate_err_pct"
meas tran t_sw when v(xq.xcores.ens)=0.6 rise=1
meas tran t_sd when v(xq.seed_i)=0.6 rise=1
let seed_skew_ps = (t_sd-t_sw)*1e12
echo "seed_skew_ps = $&seed_skew_ps"
.endc
.end
