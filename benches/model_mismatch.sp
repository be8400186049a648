model_mismatch: small-signal resonance of each core, for the model's frequency spread
* The coupled cores as in benches/model_lock.sp, awake and static (CORE_EN high). A differential
* AC current into each core's tank at once: the common-source nodes carry no fundamental, so each
* core's impedance is its own. Run once per mismatch sample.
.include ../ip/qvco_cores.sp
.include ../ip/qvco_seed.sp
.include ../ip/tank_inductor.sp
.param vt=0.6 vbv=0.9
VDD vdd 0 {vdd}
IRB vdd nb 50u
XDB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u
RBT nb nbt 1k
VVB vbs 0 {vbv}
RVB vbs vbvar 20
VTU vtu 0 {vt}
RTU vtu vtune 1k
VEN coreen 0 {vdd}
XS vdd 0 coreen seedi seedq qvco_seed
XC vdd 0 ip in qp qn nbt nbt vbvar vtune coreen seedi seedq qvco_cores
XL1 ip vdd tank_inductor
XL2 in vdd tank_inductor
XL3 qp vdd tank_inductor
XL4 qn vdd tank_inductor
CB1 ip 0 45f
CB2 in 0 45f
CB3 qp 0 45f
CB4 qn 0 45f
II in ip dc 0 ac 1
IQ qn qp dc 0 ac 1
.save v(ip) v(in) v(qp) v(qn)
.control
set num_threads=1
ac lin 801 2.8g 3.8g
let yi = imag(1/(v(ip) - v(in)))
let yq = imag(1/(v(qp) - v(qn)))
meas ac f_i when yi=0 rise=1
meas ac f_q when yq=0 rise=1
let df = f_i - f_q
echo "f_i_hz = $&f_i"
echo "df_hz = $&df"
.endc
.end
