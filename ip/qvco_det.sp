* qvco_det: amplitude detector of the quadrature LO (stopstart_qvco, wake-up steps 3 to 5).
*   A full-wave NMOS source-follower peak rectifier on the Q phase (INP/INN), AC-coupled so its
*   output does not depend on the LO common mode, is compared with a matched rectifier that sees
*   no signal and whose gates sit VOFF = 4*IU*R2 higher (the built-in threshold). The rectifier's
*   no-signal output is pinned at 4*IU*R0 (about 0.22 V) by a diode replica MX, so the sinks keep
*   their headroom at slow_cold and the PMOS comparator keeps its headroom at all corners.
*   Both outputs pass equal RC filters into a PMOS-input comparator, a common-source gain stage
*   and two inverters: TRIP rises when the Q envelope exceeds about 0.87 Vppd (0.86 to 0.89 over
*   the four corners, sigma 0.035 Vppd from mismatch at tt), 2.6 to 3.2 ns after a step to 1.25 Vppd.
*   A matched dummy rectifier on the I phase (DUMP/DUMN) only equalises the I and Q loads.
* Ports
*   VDD     supply, 1.08 to 1.32 V;  VSS ground
*   INP INN in   Q LO at the buffer outputs, CM 0.45 to 0.65 V (any CM: AC-coupled), up to 1.3 Vppd;
*                load about 7 fF each (small signal and at 1.25 Vppd), equal on all four inputs
*   DUMP DUMN in I LO at the buffer outputs, same load as INP/INN, no other use
*   NB_DET  in   gate bias of the macro unit NMOS (w=2u l=0.5u at 50 uA, about 0.56 V tt);
*                0 V = power-down (TRIP driven low, all branches off)
*   TRIP    out  CMOS, 0 / VDD; high when the Q differential swing is above threshold
* Unit current IU: one sink w=1u l=2u at NB_DET, about 7 uA at tt (sinks, string and comparator
*   all scale from it). Active current 140 uA tt (116 to 136 uA at the other corners), budget 200 uA;
*   power-down leakage 1.1 nA tt, 44 nA fast_hot.
.subckt qvco_det VDD VSS INP INN DUMP DUMN NB_DET TRIP

* ---- enable derived from NB_DET (no logic enable reaches this block) ----
XMENP ENN VSS VDD VDD sg13_lv_pmos w=0.15u l=6u ; weak pull-up (~0.3 uA): ENN high when NB_DET = 0
XMENN ENN NB_DET VSS VSS sg13_lv_nmos w=0.3u l=2u ; at NB_DET ~0.56 V sinks ~2 uA >> pull-up: ENN ~ 0; long L: low PD leakage
XMEIP EN ENN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; EN = not ENN, rail to rail
XMEIN EN ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; EN = not ENN
XMRDP RDYN VSS VDD VDD sg13_lv_pmos w=0.15u l=6u ; weak pull-up: RDYN high until the bias string is up
XMRDN RDYN VBIAS VSS VSS sg13_lv_nmos w=0.3u l=2u ; VBIAS (~0.7 V) > ~0.4 V pulls RDYN low: no decision while the string settles

* ---- PMOS bias: IU from NB_DET into a PMOS diode, mirrored to the string and comparator ----
XMREF PB NB_DET VSS VSS sg13_lv_nmos w=1u l=2u ; IU sink, same geometry as the rectifier sinks
XMPB PB PB VDD VDD sg13_lv_pmos w=2u l=0.5u ; PMOS diode at IU; l=0.5u for mirror accuracy
XMPBOFF PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; power-down: PB to VDD, every PMOS mirror hard off

* ---- bias string: VRG = VBIAS + 4*IU*R2 (replica gates), VBIAS = 4*IU*R0 + VGS(MX) (rectifier gates) ----
XMSTR VRG PB VDD VDD sg13_lv_pmos w=8u l=0.5u ; 4*IU into the string: VBIAS settles in ~10 ns against 4 x 70 fF coupling caps
XR2 VRG VBIAS VSS rppd w=0.5u l=4.8u ; threshold offset VOFF = 4*IU*R2 (~0.08 V): sets 0.87 Vppd at tt; ~2.5 kohm
XMX VBIAS VBIAS VSREF VSS sg13_lv_nmos w=32u l=0.2u ng=8 ; diode replica: 8 fingers of the rectifier device at 4*IU = pair at IU
XR0 VSREF VSS VSS rppd w=0.5u l=12u ; sets rectifier no-signal output 4*IU*R0 ~ 0.22 V: sink VDS vs comparator tail headroom; ~5.5 kohm

* ---- Q rectifier (signal) ----
XCCP INP GP cap_cmim w=6.8u l=6.8u ; 70 fF coupling: ~90% of the swing reaches the gate; load ~7 fF
XCCN INN GN cap_cmim w=6.8u l=6.8u ; matched
XRBP GP VBIAS VSS rppd w=0.5u l=40u ; ~18 kohm gate bias: HP corner ~100 MHz, CM steps fade in ~8 ns
XRBN GN VBIAS VSS rppd w=0.5u l=40u ; matched
XM1 VDD GP VS VSS sg13_lv_nmos w=4u l=0.2u ; follower half, near weak inversion: VS tracks the peak; l=0.2u for matching
XM2 VDD GN VS VSS sg13_lv_nmos w=4u l=0.2u ; other half: full-wave, fundamental cancels on VS
XMS1 VS NB_DET VSS VSS sg13_lv_nmos w=1u l=2u ; IU discharge: droop ~45 mV/ns on CH; 2 um2 gate for matching
XCH1 VS VSS cap_cmim w=10u l=10u ; 150 fF hold: 2f ripple ~7 mV
XRF1 VS VSF VSS rppd w=0.5u l=8u ; RC filter 4 kohm ...
XCF1 VSF VSS cap_cmim w=3.65u l=3.65u ; ... with 20 fF + pair gate (~70 fF): tau ~0.35 ns, kills 2f and kickback

* ---- replica (no signal, gates VOFF higher; matched devices, hold cap and filter) ----
XM3 VDD VRG VR VSS sg13_lv_nmos w=4u l=0.2u ; matches XM1
XM4 VDD VRG VR VSS sg13_lv_nmos w=4u l=0.2u ; matches XM2
XMS2 VR NB_DET VSS VSS sg13_lv_nmos w=1u l=2u ; matches XMS1
XCH2 VR VSS cap_cmim w=10u l=10u ; matches XCH1
XRF2 VR VRF VSS rppd w=0.5u l=8u ; matches XRF1
XCF2 VRF VSS cap_cmim w=3.65u l=3.65u ; matches XCF1

* ---- I dummy rectifier: the same load on DUMP/DUMN as on INP/INN ----
XCDP DUMP GDP cap_cmim w=6.8u l=6.8u ; as XCCP
XCDN DUMN GDN cap_cmim w=6.8u l=6.8u ; as XCCN
XRDP GDP VBIAS VSS rppd w=0.5u l=40u ; as XRBP
XRDN GDN VBIAS VSS rppd w=0.5u l=40u ; as XRBN
XMD1 VDD GDP VSD VSS sg13_lv_nmos w=4u l=0.2u ; as XM1
XMD2 VDD GDN VSD VSS sg13_lv_nmos w=4u l=0.2u ; as XM2
XMSD VSD NB_DET VSS VSS sg13_lv_nmos w=1u l=2u ; as XMS1
XCHD VSD VSS cap_cmim w=10u l=10u ; as XCH1

* ---- comparator: PMOS pair (inputs near 0.2 to 0.35 V), NMOS mirror, CS stage ----
XMT CT PB VDD VDD sg13_lv_pmos w=16u l=0.5u ; tail 8*IU: gm/C of the first stage sets the TRIP delay
XMP1 D1 VRF CT CT sg13_lv_pmos w=8u l=1u ; replica side; 8 um2 for matching; bulk at source: lower |VGS|, headroom
XMP2 O1 VSF CT CT sg13_lv_pmos w=8u l=1u ; signal side: VSF above VRF -> O1 falls
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=4u l=2u ; mirror diode, long L for gain and match
XMN2 O1 D1 VSS VSS sg13_lv_nmos w=4u l=2u ; mirror output
XMCS X O1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ; small gate: fast O1 pole; ~2x its load at O1 = D1, so X rests low at zero input
XMLD X PB VDD VDD sg13_lv_pmos w=2u l=0.5u ; load IU
XMCL X RDYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; power-down and bias settling: X held low, so TRIP driven low

* ---- output inverters (the block's own) ----
XMI1P XB X VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; X -> XB
XMI1N XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; X -> XB
XMI2P TRIP XB VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives TRIP (10 fF + wire) in < 100 ps
XMI2N TRIP XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives TRIP low
.ends qvco_det
