model_det: the detector's threshold, its delay on a growing envelope, and its release after blanking
* qvco_det as in benches/det.sp, fed with buffer outputs of a differential envelope env (Vppd) at
* the LO frequency flo, common mode 0.55 V through 100 ohm, NB_DET from a unit diode. The envelope
* grows from a_seed by exp((t - t0)/tau) up to a_max, as the model has the core's swing grow.
.include ../ip/qvco_det.sp
.param flo=3.3g a_seed=0.03 a_max=0.9 tau=0.5n t0=60n
.param ramp=0 a_lo=0.2 a_hi=0.7 t_ramp=500n ib0=50u t_release=60n

VDD vdd 0 {vdd}

* envelope: a slow ramp from a_lo to a_hi (ramp=1), else the exponential growth from t0
Benv env 0 V = {ramp} ? {a_lo} + ({a_hi}-{a_lo})*min(time/{t_ramp}, 1)
+ : (time < {t0} ? 0 : min({a_seed}*exp((time-{t0})/{tau}), {a_max}))
Bqp sqp 0 V = 0.55 + v(env)/4*sin(2*pi*{flo}*time)
Bqn sqn 0 V = 0.55 - v(env)/4*sin(2*pi*{flo}*time)
Bip sip 0 V = 0.55 + v(env)/4*cos(2*pi*{flo}*time)
Bin sin 0 V = 0.55 - v(env)/4*cos(2*pi*{flo}*time)
Rqp sqp inp 100
Rqn sqn inn 100
Rip sip dump 100
Rin sin dumn 100

* NB_DET from a unit diode, stepped on at 1 ns with ib0=0
Inb 0 nb pwl(0 {ib0} 1n {ib0} 1.1n 50u)
XNB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u

XDUT vdd 0 inp inn dump dumn nb trip qvco_det
CL trip 0 10f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam t_release_s={t_release}
.save v(trip) v(env) v(xdut.rdyn)
.control
set num_threads=1
let vh = 0.5*vddc

* static threshold on a slow ramp, once the blanking has ended
echo "model_det: threshold"
alterparam ramp=1
reset
tran 20p 510n
meas tran t_th when v(trip)=$&vh rise=1 from=50n
meas tran trip_vppd find v(env) at=$&t_th
echo "threshold_vppd = $&trip_vppd"
set threshold = "$&trip_vppd"
destroy all

* delay on the growing envelope, from its threshold crossing to TRIP
echo "model_det: growth"
alterparam ramp=0
reset
tran 5p 75n
meas tran t_env when v(env)=$threshold rise=1
meas tran t_trip when v(trip)=$&vh rise=1
let delay_ns = (t_trip - t_env)*1e9
echo "det_delay_ns = $&delay_ns"
destroy all

* release: the envelope at a_max from the start, TRIP as the blanking ends (the run lasts
* t_release, which the model sets past its own blanking time)
echo "model_det: release"
alterparam t0=0
alterparam a_seed=$threshold
alterparam ib0=0
reset
tran 5p $&t_release_s
meas tran t_rdyn when v(xdut.rdyn)=$&vh fall=1
meas tran t_trip when v(trip)=$&vh rise=1
let release_ns = (t_trip - t_rdyn)*1e9
echo "release_ns = $&release_ns"
.endc
.end
