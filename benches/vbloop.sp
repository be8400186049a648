* vbloop: loop gain of the VB_VAR follower (qvco_vbvar), steady and in the drive phase
.include ../ip/qvco_bias.sp

* The loop is broken between M4's drain (X) and M5's gate (XG) with Tian's method: a 0 V source
* in series and a current source into XG, one AC run each, so that neither side loses its load.
* Two copies run side by side: steady (GNF, DC low) and drive phase (GNF = VGT, DC high, DB low).
* The copies' mirror gates come from a bench unit diode at 50 uA through the block's own 2.5 kohm.
* Each drives the cores' varactor-bias network, both cores, as in benches/bias.sp.
.param vac=1 iac=0

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
IREF vdd vgt 50u
XM0 vgt vgt 0 0 sg13_lv_nmos w=2u l=0.5u
XRVG vgt vgtv 0 rppd w=0.5u l=4.8u

* steady
XVS vdd 0 vgtv 0 0 vdd en enb xs xgs vbs qvco_vbvar
VIS xgs xs dc 0 ac {vac}
IIS 0 xgs dc 0 ac {iac}
XLSI vbs vdd varload
XLSQ vbs vdd varload

* drive phase
XVF vdd 0 vgtv vgt vdd 0 en enb xf xgf vbf qvco_vbvar
VIF xgf xf dc 0 ac {vac}
IIF 0 xgf dc 0 ac {iac}
XLFI vbf vdd varload
XLFQ vbf vdd varload

* the whole block on the same load, for its VB_VAR level against the steady copy's
IRB vdd irb 50u
XB vdd 0 irb en 0 nt nbb nbd vbb qvco_bias
XLBI vbb vdd varload
XLBQ vbb vdd varload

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

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "vbloop: operating point"
op
let vbvar_op_v = v(vbs)
let vbvar_block_v = v(vbb)
let vbvar_fast_op_v = v(vbf)
echo "vbvar_op_v = $&vbvar_op_v"
echo "vbvar_fast_op_v = $&vbvar_fast_op_v"
echo "vbvar_block_v = $&vbvar_block_v"

echo "vbloop: voltage injection"
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10k 20g
echo "vbloop: current injection"
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 20g

* Tian: T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), run 1 voltage, run 2 current injection
let f = ac1.frequency
let v1 = ac1.v(xgs)
let i1 = ac1.i(vis)
let v2 = ac2.v(xgs)
let i2 = ac2.i(vis)
let ts = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = ac1.v(xgf)
let i1 = ac1.i(vif)
let v2 = ac2.v(xgf)
let i2 = ac2.i(vif)
let tf = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

* find the first 0 dB crossing of each, interpolating in log frequency
let gs = db(ts)
let gf = db(tf)
let ps = 180/pi*cph(ts)
let pf = 180/pi*cph(tf)
let n = length(f)
let ks = -1
let kf = -1
let k = 0
while k < n - 1
  if ks < 0
    if gs[k] >= 0
      if gs[k+1] < 0
        let ks = k
      end
    end
  end
  if kf < 0
    if gf[k] >= 0
      if gf[k+1] < 0
        let kf = k
      end
    end
  end
  let k = k + 1
end
if ks < 0
  echo "vbloop: steady loop gain never crosses 0 dB"
  quit 1
end
if kf < 0
  echo "vbloop: drive-phase loop gain never crosses 0 dB"
  quit 1
end
let a = gs[ks]/(gs[ks] - gs[ks+1])
let vbvar_ugf_mhz = 1e-6*exp(ln(f[ks]) + a*(ln(f[ks+1]) - ln(f[ks])))
let vbvar_pm_deg = 180 + ps[ks] + a*(ps[ks+1] - ps[ks])
let vbvar_gain_db = gs[0]
let a = gf[kf]/(gf[kf] - gf[kf+1])
let vbvar_fast_ugf_mhz = 1e-6*exp(ln(f[kf]) + a*(ln(f[kf+1]) - ln(f[kf])))
let vbvar_fast_pm_deg = 180 + pf[kf] + a*(pf[kf+1] - pf[kf])
let vbvar_fast_gain_db = gf[0]

echo "vbvar_pm_deg = $&vbvar_pm_deg"
echo "vbvar_ugf_mhz = $&vbvar_ugf_mhz"
echo "vbvar_gain_db = $&vbvar_gain_db"
echo "vbvar_fast_pm_deg = $&vbvar_fast_pm_deg"
echo "vbvar_fast_ugf_mhz = $&vbvar_fast_ugf_mhz"
echo "vbvar_fast_gain_db = $&vbvar_fast_gain_db"
.endc
.end
