core1: one core's frequency against its amplitude over VTUNE
* One qvco_core with its two tank inductors, 45 fF a tank node (buffer input and wire) and wire_c
* (the drawn core's own wiring), its tail biased from a bench unit diode. The swing is moved by
* the reference current (iref_lo, iref_hi); df/dA is the change of frequency over the change of
* differential swing, both read over the last 10 cycles of a 40 ns run, at each VTUNE. The other
* core's common-source node is a bench DC.
.include ../ip/qvco_cores.sp
.include ../ip/tank_inductor.sp
.param iref=50u vt=0.6 vbv=0.9 wire_c=100f
VDD vdd 0 {vdd}
IRB vdd nb {iref}
XDB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u
CNB nb 0 10p
VVB vbs 0 {vbv}
RVB vbs vbvar 20
VTU vtu 0 {vt}
RTU vtu vtune 1k
VCC cc 0 0.6
VEN en0 0 pwl(0 0 2n 0 2.05n {vdd})
REN en0 ens 50
VENN enn0 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
RENN enn0 enn 50
VSD sd0 0 pwl(0 0 2.05n 0 2.1n {vdd})
RSD sd0 seedp 50
XC vdd 0 tp tn cs cc nb vtune vbvar ens enn seedp 0
+ tg vtc vp1 vp2 vp3 vn1 vn2 vn3 qvco_core
XLP tp vdd tank_inductor
XLN tn vdd tank_inductor
CBP tp 0 {45f+wire_c}
CBN tn 0 {45f+wire_c}
.option method=gear reltol=1e-4
.save v(tp) v(tn)
.tran 4p 40n
.control
set num_threads=1
let vts = vector(11)
foreach vt 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  foreach ir 40u 60u
    alterparam vt=$vt
    alterparam iref=$ir
    reset
    run
    let vd = v(tp)-v(tn)
    meas tran ta when vd=0 rise=1 td=30n
    meas tran tb when vd=0 rise=11 td=30n
    meas tran app pp vd from=30n to=40n
    let fr = 10/(tb-ta)/1e6
    set f_$ir = "$&fr"
    set a_$ir = "$&app"
    destroy all
  end
  let flo = $f_40u
  let fhi = $f_60u
  let alo = $a_40u
  let ahi = $a_60u
  let dfda = (fhi-flo)/(ahi-alo)
  let fmid = (fhi+flo)/2000
  echo "vt $vt: f $&flo $&fhi MHz, A $&alo $&ahi Vppd"
  echo "f_ghz_$vt = $&fmid"
  echo "dfda_$vt = $&dfda"
end
.endc
.end
