* QVCO amplitude detector
.subckt qvco_det VDD VSS INP INN DUMP DUMN NB_DET TRIP

* enable from NB_DET
XMENP ENN VSS VDD VDD sg13_lv_pmos w=0.15u l=6u ; ~0.3 uA pull-up holds ENN high in power-down
XMENN ENN NB_DET VSS VSS sg13_lv_nmos w=0.3u l=2u ; ~2 uA at NB_DET, long L for low leakage
XMEIP EN ENN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMEIN EN ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* unit current IU into the PMOS diode
XMREF PB NB_DET VSS VSS sg13_lv_nmos w=1u l=2u ; same geometry as the rectifier sinks
XMPB PB PB VDD VDD sg13_lv_pmos w=2u l=0.5u
XMPBOFF PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* wake-up blanking
* TRIP is held low for about 35 ns after NB_DET rises. The buffer outputs rise from ground to
* their common mode in that time, and the kick through the coupling caps lifts the rectifier output
* until its sink drains it (about 12 ns).
XMTM TD PB VDD VDD sg13_lv_pmos w=0.5u l=1u ; IU/8 into CTD
XCTD TD VSS cap_cmim w=6.5u l=6.5u ; 63 fF: RDYN falls ~35 ns after NB_DET rises (tt)
XMTR TD ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP RDYN TD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRN RDYN TD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bias string: VBIAS for the rectifier gates, VRG = VBIAS + VOFF for the replica gates
XMSTR VRG PB VDD VDD sg13_lv_pmos w=8u l=0.5u ; 4*IU: VBIAS settles in ~10 ns against the coupling caps
XR2 VRG VBIAS VSS rppd w=1u l=4.4u ; VOFF = 4*IU*R2 ~ 40 mV sets the threshold near 0.45 Vppd
XMX VBIAS VBIAS VSREF VSS sg13_lv_nmos w=32u l=0.2u ng=8 ; 8 rectifier devices at 4*IU, same VGS as the pair at IU
XR0 VSREF VSS VSS rppd w=0.5u l=12u ; rectifier output at ~0.22 V: sink VDS and comparator headroom

* Q rectifier
XCCP INP GP cap_cmim w=6.8u l=6.8u ; 70 fF: ~90% of the swing at the gate, ~7 fF load
XCCN INN GN cap_cmim w=6.8u l=6.8u
XRBP GP VBIAS VSS rppd w=0.5u l=40u ; 18 kohm: ~100 MHz high-pass
XRBN GN VBIAS VSS rppd w=0.5u l=40u
XM1 VDD GP VS VSS sg13_lv_nmos w=4u l=0.2u ; near weak inversion at IU, sized for matching
XM2 VDD GN VS VSS sg13_lv_nmos w=4u l=0.2u
XMS1 VS NB_DET VSS VSS sg13_lv_nmos w=1u l=2u ; IU droop ~45 mV/ns on CH1
XCH1 VS VSS cap_cmim w=10u l=10u ; 150 fF: 2f ripple ~7 mV
XRF1 VS VSF VSS rppd w=0.5u l=8u ; 4 kohm with CF1 and the pair gate: 0.35 ns
XCF1 VSF VSS cap_cmim w=3.65u l=3.65u

* replica, no signal
XM3 VDD VRG VR VSS sg13_lv_nmos w=4u l=0.2u
XM4 VDD VRG VR VSS sg13_lv_nmos w=4u l=0.2u
XMS2 VR NB_DET VSS VSS sg13_lv_nmos w=1u l=2u
XCH2 VR VSS cap_cmim w=10u l=10u
XRF2 VR VRF VSS rppd w=0.5u l=8u
XCF2 VRF VSS cap_cmim w=3.65u l=3.65u

* I dummy, load only
XCDP DUMP GDP cap_cmim w=6.8u l=6.8u
XCDN DUMN GDN cap_cmim w=6.8u l=6.8u
XRDP GDP VBIAS VSS rppd w=0.5u l=40u
XRDN GDN VBIAS VSS rppd w=0.5u l=40u
XMD1 VDD GDP VSD VSS sg13_lv_nmos w=4u l=0.2u
XMD2 VDD GDN VSD VSS sg13_lv_nmos w=4u l=0.2u
XMSD VSD NB_DET VSS VSS sg13_lv_nmos w=1u l=2u
XCHD VSD VSS cap_cmim w=10u l=10u

* comparator and gain stage
XMT CT PB VDD VDD sg13_lv_pmos w=16u l=0.5u ; 8*IU: first-stage gm/C sets the delay
XMP1 D1 VRF CT CT sg13_lv_pmos w=8u l=1u ; 8 um2 for matching, bulk at source for headroom
XMP2 O1 VSF CT CT sg13_lv_pmos w=8u l=1u
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=4u l=2u ; long L for gain and matching
XMN2 O1 D1 VSS VSS sg13_lv_nmos w=4u l=2u
XMCS X O1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ; twice the IU load at O1 = D1, so X rests low
XMLD X PB VDD VDD sg13_lv_pmos w=2u l=0.5u
XMCL X RDYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output
XMI1P XB X VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1N XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P TRIP XB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMI2N TRIP XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends qvco_det
