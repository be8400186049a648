wake: stopstart_qvco from power-down to locked quadrature at the corner's supply and temperature
* 40 MHz bench clock (rising edges at tc0 + k*25 ns). ENABLE is launched ten after a rising edge:
* BIAS_EN and FAST rise with it and the bench reference steps on; at the next rising edge (edge 1)
* CORE_EN rises and FAST falls (the sequencer's timing, timed here by bench sources). Every control
* line reaches the macro through a bench CMOS driver of kit devices, from a source with 100 ps
* edges. VTUNE comes through 1 kohm; each LO output drives a mixer switching-quad gate load (R8).
* The deck writes the buffer outputs, the switch gates and ENABLE for the post script
* (qvco.wake_post), which measures lock time, phase and swing with the product's zero-crossing code.
.include ../ip/qvco.sp
.include mixer_load.sp
.include bdrv.sp
.param tclk=25n tc0=5n ten=2n vtune_v=0.6 iref_a=50u
.param t_en={tc0+ten} t_e1={tc0+tclk}

* macro supply: bench source through 0.5 ohm, with 200 pF of on-chip decoupling (bench); the bench
* drivers, the reference and the mixer loads run from their own bench supply vben, so that i(VSUP)
* is the macro's own current
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
CDEC vdd 0 200p
VBEN vben 0 {vdd}
* 40 MHz bench clock: the timing reference of the control edges
VCLK clk 0 pulse(0 {vdd} {tc0} 100p 100p 12.4n 25n)
* ENABLE and the lines it starts (BIAS_EN, FAST), and CORE_EN / FAST's fall at edge 1
VENA ena 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
VFST fst 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_e1} {vdd} {t_e1+100p} 0)
VCEN cen 0 pwl(0 0 {t_e1} 0 {t_e1+100p} {vdd})
XD1 ena bias_en vben 0 bdrv
XD2 fst fast vben 0 bdrv
XD3 cen core_en vben 0 bdrv
* bench reference: 50 uA from the bench supply, stepped on with ENABLE (1 ns), 10 Mohm source impedance
IREF vben iref pwl(0 0 {t_en} 0 {t_en+1n} {iref_a})
RREF vben iref 10meg
* tuning voltage through 1 kohm
VTUN vtu 0 {vtune_v}
RTUN vtu vtune 1k
XQ vdd 0 iref vtune bias_en fast core_en ip in qp qn trip qvco
* loads: one mixer gate load per phase; TRIP into a bench gate
XLIP ip vben 0 mixer_load
XLIN in vben 0 mixer_load
XLQP qp vben 0 mixer_load
XLQN qn vben 0 mixer_load
XTRP trb trip vben vben sg13_lv_pmos w=1u l=0.13u
XTRN trb trip 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4
.save v(ena) v(ip) v(in) v(qp) v(qn) v(xlip.sg) v(xlin.sg) v(xlqp.sg) v(xlqn.sg) i(VSUP)
+ v(xq.ip_t) v(xq.in_t) v(xq.qp_t) v(xq.qn_t) v(xq.xcores.csi) v(xq.xcores.csq)
+ v(xq.xcores.vip) v(xq.xcores.vin) v(xq.xcores.vqp) v(xq.xcores.vqn) v(xq.xcores.vti) v(xq.xcores.vtq)
+ v(xq.nb_tail_i) v(xq.xcores.tgi) v(xq.xcores.ens) v(xq.seed_i) v(vdd) v(core_en)
.tran 5p 130n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $inputdir/wave.txt v(ena) v(ip) v(in) v(qp) v(qn) v(xlip.sg) v(xlin.sg) v(xlqp.sg) v(xlqn.sg)
* supply current once awake (the last 10 ns), mA
meas tran idd_a avg i(VSUP) from=120n to=130n
let idd_ma = -idd_a*1e3
echo "idd_ma = $&idd_ma"
* device stress (R7): the only nodes that leave 0..VDD are the tank nodes and the varactor nodes.
* Largest terminal-to-terminal voltage of the devices on them: pair (tank-tank: VDG; tank-CS: VDS,
* VGS), varactor (S/D/W node to gate), buffer input device (tank to VDD: VGD; tank to the
* output: VGS, never above the tank-to-VSS peak). VDD itself bounds every other device.
let s1 = abs(v(xq.ip_t)-v(xq.in_t))
let s2 = abs(v(xq.qp_t)-v(xq.qn_t))
let s3 = abs(v(xq.ip_t)-v(xq.xcores.csi))
let s4 = abs(v(xq.in_t)-v(xq.xcores.csi))
let s5 = abs(v(xq.qp_t)-v(xq.xcores.csq))
let s6 = abs(v(xq.qn_t)-v(xq.xcores.csq))
let s7 = abs(v(xq.xcores.vip)-v(xq.xcores.vti))
let s8 = abs(v(xq.xcores.vin)-v(xq.xcores.vti))
let s9 = abs(v(xq.xcores.vqp)-v(xq.xcores.vtq))
let s10 = abs(v(xq.xcores.vqn)-v(xq.xcores.vtq))
let s11 = abs(v(xq.ip_t)-v(ip))
let s12 = abs(v(xq.in_t)-v(in))
let s13 = abs(v(xq.qp_t)-v(qp))
let s14 = abs(v(xq.qn_t)-v(qn))
let s15 = abs(v(xq.ip_t)-v(vdd))
let s16 = abs(v(xq.qn_t)-v(vdd))
let s18 = abs(v(xq.in_t)-v(vdd))
let s19 = abs(v(xq.qp_t)-v(vdd))
let s17 = abs(v(vdd))
let sm = s1
let sm = (s2 gt sm)*s2 + (s2 le sm)*sm
let sm = (s3 gt sm)*s3 + (s3 le sm)*sm
let sm = (s4 gt sm)*s4 + (s4 le sm)*sm
let sm = (s5 gt sm)*s5 + (s5 le sm)*sm
let sm = (s6 gt sm)*s6 + (s6 le sm)*sm
let sm = (s7 gt sm)*s7 + (s7 le sm)*sm
let sm = (s8 gt sm)*s8 + (s8 le sm)*sm
let sm = (s9 gt sm)*s9 + (s9 le sm)*sm
let sm = (s10 gt sm)*s10 + (s10 le sm)*sm
let sm = (s11 gt sm)*s11 + (s11 le sm)*sm
let sm = (s12 gt sm)*s12 + (s12 le sm)*sm
let sm = (s13 gt sm)*s13 + (s13 le sm)*sm
let sm = (s14 gt sm)*s14 + (s14 le sm)*sm
let sm = (s15 gt sm)*s15 + (s15 le sm)*sm
let sm = (s16 gt sm)*s16 + (s16 le sm)*sm
let sm = (s17 gt sm)*s17 + (s17 le sm)*sm
let sm = (s18 gt sm)*s18 + (s18 le sm)*sm
let sm = (s19 gt sm)*s19 + (s19 le sm)*sm
let vstress_v = vecmax(sm)
echo "vstress_v = $&vstress_v"
* R2, R9: tail-gate bias at edge 1 against its settled value, and the seed edge against the tail
* switch gates (both at VDD/2)
meas tran nbt_e1 find v(xq.xcores.tgi) when v(core_en)=0.6 rise=1
meas tran nbt_end avg v(xq.xcores.tgi) from=120n to=130n
let tail_gate_err_pct = 100*(nbt_e1-nbt_end)/nbt_end
echo "tail_gate_err_pct = $&tail_gate_err_pct"
meas tran t_sw when v(xq.xcores.ens)=0.6 rise=1
meas tran t_sd when v(xq.seed_i)=0.6 rise=1
let seed_skew_ps = (t_sd-t_sw)*1e12
echo "seed_skew_ps = $&seed_skew_ps"
.endc
.end
