qvco_det bench: static threshold, TRIP delay, wake-up, currents and input load
.include ../ip/qvco_det.sp

* envelope a0 until t0, then a1 after tr (differential Vppd)
.param a0=0 a1=0 t0=5n tr=20p
* common mode cm0 until tk, then cm within 1 ns
.param cm=0.55 cm0=0.55 tk=0
* NB_DET reference current, from ib0 to ib within tib
.param ib=50u ib0=50u tib=2n
* one AC probe at a time
.param acinp=0 acinn=0 acdump=0 acdumn=0
.param flo=3.143e9

VDD vdd 0 {vdd}
Venv env 0 PWL(0 {a0} {t0} {a0} {t0+tr} {a1} 10u {a1})
Vcm cmn 0 PWL(0 {cm0} {tk} {cm0} {tk+1n} {cm} 10u {cm})

* buffer outputs: Q lags I by 90 deg, 100 ohm each
Bqp sqp 0 V = v(cmn) + v(env)/4*sin(2*pi*{flo}*time)
Bqn sqn 0 V = v(cmn) - v(env)/4*sin(2*pi*{flo}*time)
Bip sip 0 V = v(cmn) + v(env)/4*cos(2*pi*{flo}*time)
Bin sin 0 V = v(cmn) - v(env)/4*cos(2*pi*{flo}*time)
Rqp sqp inp 100
Rqn sqn inn 100
Rip sip dump 100
Rin sin dumn 100
Iacp 0 inp DC 0 AC {acinp}
Iacn 0 inn DC 0 AC {acinn}
Iadp 0 dump DC 0 AC {acdump}
Iadn 0 dumn DC 0 AC {acdumn}

* NB_DET from a unit diode, as in qvco_bias
Inb 0 nb PWL(0 {ib0} {tib} {ib} 10u {ib})
XNB nb nb 0 0 sg13_lv_nmos w=2u l=0.5u

XDUT vdd 0 inp inn dump dumn nb trip qvco_det
CL trip 0 10f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(trip) v(env) i(VDD) v(inp) v(inn) v(dump) v(dumn)

.control
set num_threads=1
let vh = 0.5*vddc
set vhs = "$&vh"

* Make every result that spans several analyses here, before the first one: a vector made later
* belongs to that analysis's plot and is lost at the next.
let vmin = 10
let vmax = -10
let trip_static_vppd = -1
let false_trip = 0
let wake_delay_max = 0

* static threshold: 1 mV/ns from 0.2 to 0.7 Vppd at three common modes
echo "det: static threshold"
alterparam a0=0.2
alterparam a1=0.7
alterparam tr=500n
foreach c 0.39 0.55 0.65
  alterparam cm=$c
  alterparam cm0=$c
  reset
  tran 10p 510n
  let ttr = -1
  meas tran ttr when v(trip)=$vhs rise=1 > /dev/null
  let vtrip = 1
  if ttr > 0
    meas tran vtrip find v(env) at=$&ttr > /dev/null
  end
  echo "det: cm $c V, trip at $&vtrip Vppd"
  if $c = 0.55
    let trip_static_vppd = vtrip
  end
  if vtrip < vmin
    let vmin = vtrip
  end
  if vtrip > vmax
    let vmax = vtrip
  end
end
let trip_cm_spread_vppd = vmax - vmin
echo "trip_static_vppd = $&trip_static_vppd"
echo "trip_cm_spread_vppd = $&trip_cm_spread_vppd"

* TRIP delay: step from 0 to 0.9 Vppd at 5 ns; supply current before it
echo "det: step"
alterparam cm=0.55
alterparam cm0=0.55
alterparam a0=0
alterparam a1=0.9
alterparam tr=20p
reset
tran 5p 20n
let tstep = -1
meas tran tstep when v(trip)=$vhs rise=1 > /dev/null
let trip_delay_ns = 99
if tstep > 0
  let trip_delay_ns = (tstep - 5e-9)*1e9
end
meas tran iavg avg i(VDD) from=1n to=5n > /dev/null
let idet_ua = -iavg*1e6
echo "trip_delay_ns = $&trip_delay_ns"
echo "idet_ua = $&idet_ua"

* wake-up: bias on within 2 ns, inputs rising from 0.03 V to 0.65 V at tk, 0.15 Vppd (a core not
* yet started) from 30 ns and 0.9 Vppd from 60 ns
* The buffer outputs sit near 0.03 V until their headers open, about 7 ns after ENABLE in the wake
* bench at tt. That rising edge kicks the rectifier through the coupling caps.
echo "det: wake-up"
alterparam ib0=0
alterparam cm=0.65
alterparam cm0=0.03
alterparam t0=60n
alterparam a0=0.15
foreach k 0n 5n 10n 15n
  alterparam tk=$k
  reset
  tran 5p 70n
  meas tran vwmax max v(trip) from=0 to=60n > /dev/null
  if vwmax > $vhs
    let false_trip = 1
  end
  let twake = -1
  meas tran twake when v(trip)=$vhs rise=1 from=60n > /dev/null
  let dwake = 99
  if twake > 0
    let dwake = (twake - 60e-9)*1e9
  end
  if dwake > wake_delay_max
    let wake_delay_max = dwake
  end
  echo "det: inputs rise at $k, TRIP max before 60 ns $&vwmax V, delay $&dwake ns"
end
echo "false_trip = $&false_trip"
echo "wake_trip_delay_ns = $&wake_delay_max"

* input capacitance at the LO frequency, no signal (Y = 1/Z - 1/100 ohm)
echo "det: input load"
alterparam ib0=50u
alterparam cm=0.55
alterparam cm0=0.55
alterparam tk=0
alterparam t0=5n
alterparam a0=0
alterparam a1=0
foreach node inp inn dump dumn
  alterparam ac$node=1
  reset
  ac lin 1 3.143e9 3.143e9
  let cin = imag(1/v($node) - 0.01)/(2*pi*3.143e9)*1e15
  echo "cin_{$node}_ff = $&cin"
  alterparam ac$node=0
end

* power-down: NB_DET at 0 V, inputs at 0.03 V as from buffers that are off
echo "det: power-down"
alterparam ib0=0
alterparam ib=0
alterparam cm=0.03
alterparam cm0=0.03
reset
tran 20p 60n
meas tran ipd avg i(VDD) from=20n to=60n > /dev/null
meas tran vtpd max v(trip) from=20n to=60n > /dev/null
let ipd_na = -ipd*1e9
let trip_pd_mv = vtpd*1e3
echo "ipd_na = $&ipd_na"
echo "trip_pd_mv = $&trip_pd_mv"
.endc
.end
