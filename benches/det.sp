qvco_det bench: threshold, delay, false trip, active and power-down current
* The LO is a 3.143 GHz sine through 100 ohm (buffer output impedance) on each side, CM {cm};
* the differential peak-to-peak envelope v(env) comes from a PWL source (bench only).
* INP/INN carry Q; DUMP/DUMN carry I (90 deg ahead) into the dummy rectifier.
* Runs (one transient each, params changed with alterparam + reset):
*   a) envelope 0 -> 1.3 Vppd over 40 ns:  trip_vppd (envelope when TRIP crosses VDD/2)
*   b) step 0 -> 1.25 Vppd:                trip_delay_ns
*   c) 0.6 Vppd for 30 ns:                 false_trip (1 if TRIP rose), idet_ua (no-signal part)
*   d) wake with no signal: NB_DET current ramps on while the CM falls from VDD - 0.35 V to {cm}:
*                                          false_trip_cm; then 1.25 Vppd: wake_trip_delay_ns
*   a') as a) at CM 0.45 V and 0.65 V:    trip_vppd_cm045, trip_vppd_cm065
*   f) small-signal input capacitance at 3.143 GHz, no signal, CM {cm}: cin_q_ff, cin_dummy_ff
*   e) power-down, NB_DET = 0, inputs at VDD - 0.35 V, then at VDD: ipd_na, trip_pd_mv
.include ../ip/qvco_det.sp

.param cm=0.55 flo=3.143e9 t0=10n trmp=40n amax=1.3
.param acq=0 acd=0
.param wk=0 tcm=5n ib=50u ib0=50u tib=1n pdm=0 dpd=0.35

VDD vdd 0 {vdd}
* envelope, differential Vppd
Venv env 0 PWL(0 0 {t0} 0 {t0+trmp} {amax} 200n {amax})
* common mode: cm; wake run (wk=1): from VDD - 0.35 V at t = 0 toward cm with time constant tcm;
* power-down runs (pdm=1): VDD - dpd
Bcm cmn 0 V = {pdm} > 0.5 ? {vdd} - {dpd} : {cm} + {wk}*({vdd} - 0.35 - {cm})*exp(-time/{tcm})
* Q phase (lags I by 90 deg), single-ended peak = Vppd/4
Bqp sqp 0 V = v(cmn) + v(env)/4*sin(2*pi*{flo}*time)
Bqn sqn 0 V = v(cmn) - v(env)/4*sin(2*pi*{flo}*time)
Bip sip 0 V = v(cmn) + v(env)/4*cos(2*pi*{flo}*time)
Bin sin 0 V = v(cmn) - v(env)/4*cos(2*pi*{flo}*time)
Rqp sqp inp 100
Rqn sqn inn 100
Rip sip dump 100
Rin sin dumn 100
* AC probes (zero in the transients) for the input capacitance at the LO frequency
Iacq 0 inp DC 0 AC {acq}
Iacd 0 dump DC 0 AC {acd}

* NB_DET from the bench unit diode fed IB (ramping from ib0 to ib in tib)
Inb 0 nb PWL(0 {ib0} {tib} {ib} 1 {ib})
XNB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u

XDUT vdd 0 inp inn dump dumn nb trip qvco_det
CL trip 0 10f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(trip) v(env) i(VDD) v(inp) v(dump)

.control
set num_threads=1
let vh = 0.5*vddc
set vhs = "$&vh"

* ---- a) ramp ----
tran 5p 60n
meas tran ttrip when v(trip)=$vhs rise=1
let trip_vppd = 1.3*(ttrip - 10e-9)/40e-9
echo "trip_vppd = $&trip_vppd"

* ---- b) step to 1.25 Vppd ----
alterparam trmp=10p
alterparam amax=1.25
reset
tran 5p 25n
meas tran tstep when v(trip)=$vhs rise=1
let trip_delay_ns = (tstep - 10e-9)*1e9
echo "trip_delay_ns = $&trip_delay_ns"

* ---- c) 0.6 Vppd held 30 ns; current with no signal before the step ----
alterparam amax=0.6
reset
tran 5p 40n
meas tran vtmax max v(trip) from=10n to=40n
meas tran iavg avg i(VDD) from=5n to=10n
let false_trip = vtmax gt $vhs
let idet_ua = -iavg*1e6
echo "false_trip = $&false_trip"
echo "idet_ua = $&idet_ua"

* ---- d) wake with no signal: bias ramps on over 10 ns, CM falls from VDD - 0.35 V (tau 5 ns);
*      then 1.25 Vppd from 35 ns to show the woken detector trips ----
alterparam amax=1.25
alterparam t0=35n
alterparam ib0=0
alterparam tib=10n
alterparam wk=1
reset
tran 5p 45n
meas tran vtmaxw max v(trip) from=0 to=35n
let false_trip_cm = vtmaxw gt $vhs
echo "false_trip_cm = $&false_trip_cm"
meas tran twake when v(trip)=$vhs rise=1
let wake_trip_delay_ns = (twake - 35e-9)*1e9
echo "wake_trip_delay_ns = $&wake_trip_delay_ns"

* ---- a') ramp at the other common modes ----
alterparam t0=10n
alterparam trmp=40n
alterparam amax=1.3
alterparam ib0=50u
alterparam tib=1n
alterparam wk=0
alterparam cm=0.45
reset
tran 5p 60n
meas tran tcm1 when v(trip)=$vhs rise=1
let trip_vppd_cm045 = 1.3*(tcm1 - 10e-9)/40e-9
echo "trip_vppd_cm045 = $&trip_vppd_cm045"
alterparam cm=0.65
reset
tran 5p 60n
meas tran tcm2 when v(trip)=$vhs rise=1
let trip_vppd_cm065 = 1.3*(tcm2 - 10e-9)/40e-9
echo "trip_vppd_cm065 = $&trip_vppd_cm065"

* ---- f) input capacitance of INP and DUMP at the LO frequency (Y = 1/Z - 1/100 ohm) ----
alterparam cm=0.55
alterparam acq=1
reset
ac lin 1 3.143e9 3.143e9
let cin_q_ff = imag(1/v(inp) - 0.01)/(2*pi*3.143e9)*1e15
echo "cin_q_ff = $&cin_q_ff"
alterparam acq=0
alterparam acd=1
reset
ac lin 1 3.143e9 3.143e9
let cin_dummy_ff = imag(1/v(dump) - 0.01)/(2*pi*3.143e9)*1e15
echo "cin_dummy_ff = $&cin_dummy_ff"
alterparam acd=0

* ---- e) power-down ----
alterparam ib0=0
alterparam ib=0
alterparam pdm=1
alterparam amax=0
alterparam ib0=0
reset
tran 20p 60n
meas tran ipd1 avg i(VDD) from=20n to=60n
meas tran vtpd1 max v(trip) from=20n to=60n
let pd1v = -ipd1*1e9
let vt1v = vtpd1*1e3
set pd1 = "$&pd1v"
set vt1 = "$&vt1v"
alterparam dpd=0
reset
tran 20p 60n
meas tran ipd2 avg i(VDD) from=20n to=60n
meas tran vtpd2 max v(trip) from=20n to=60n
let ipd_na = -ipd2*1e9
if ipd_na < $pd1
  let ipd_na = $pd1
end
let trip_pd_mv = vtpd2*1e3
if trip_pd_mv < $vt1
  let trip_pd_mv = $vt1
end
echo "ipd_na = $&ipd_na"
echo "trip_pd_mv = $&trip_pd_mv"
.endc
.end
