* Mixer switching quad, the bench load of one LO phase pair
* P and N are the two outputs of one phase pair (IP and IN, or QP and QN). Each drives the gates of
* two switches of a Gilbert quad, AC-coupled and biased from a replica, so that each pair's source
* sits near 0.3 V at the LO crossing. Probe nodes: sgp, sgn (switch gates), sa, sb (pair sources).
.subckt mixer_quad P N VDD VSS
* routing from the buffers
XWP P VSS cparasitic c=20f
XWN N VSS cparasitic c=20f

* coupling and gate bias
XCP P sgp cap_cmim w=18.25u l=18.25u   ; 0.5 pF, well above the switch gates: divider about 0.9
XCN N sgn cap_cmim w=18.25u l=18.25u
XRP vb sgp VSS rppd w=0.5u l=9.6u   ; about 5 kohm: corner near 64 MHz
XRN vb sgn VSS rppd w=0.5u l=9.6u

* replica gate bias: one switch at its crossing current, stood on 0.30 V
IREP VDD vb 0.5m
XMREP vb vb vrs VSS sg13_lv_nmos w=10u l=0.13u ng=4
VRS vrs VSS 0.30
XCB vb VSS cap_cmim w=40u l=40u

* switching quad
XM1 ifp sgp sa VSS sg13_lv_nmos w=10u l=0.13u ng=4
XM2 ifn sgn sa VSS sg13_lv_nmos w=10u l=0.13u ng=4
XM3 ifp sgn sb VSS sg13_lv_nmos w=10u l=0.13u ng=4
XM4 ifn sgp sb VSS sg13_lv_nmos w=10u l=0.13u ng=4

* tail sinks, 1 mA a pair
IT VDD nt 100u
XMT nt nt VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2
XTA sa nt VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20   ; wide: VDSAT under 0.25 V
XTB sb nt VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20

* IF loads
XRLP VDD ifp VSS rppd w=4u l=3u
XRLN VDD ifn VSS rppd w=4u l=3u
.ends mixer_quad
