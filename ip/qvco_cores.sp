* QVCO cores

* One NMOS LC core. CS is its own common-source node, CC the other core's. TG, VT and the varactor
* nodes are pins only so that benches probe them by one name on the schematic and on the extracted
* core; nothing outside connects to them.
.subckt qvco_core VDD VSS TP TN CS CC NB_TAIL VTUNE VB_VAR ENS ENN SEEDP SEEDN
+ TG VT VP1 VP2 VP3 VN1 VN2 VN3

* cross-coupled pair
XM1A TP TN CS VSS sg13_lv_nmos w=10u l=0.13u ng=5   ; four of 10 um a side, two in each half of the cross-quad
XM1B TP TN CS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM1C TP TN CS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM1D TP TN CS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM2A TN TP CS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM2B TN TP CS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM2C TN TP CS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM2D TN TP CS VSS sg13_lv_nmos w=10u l=0.13u ng=5

* tail, switch and keeper
XMTA INJ TG XS VSS sg13_lv_nmos w=49u l=1u ng=4   ; about 1.65 mA in two halves, one in each half of the cross-quad; L = 1 um for matching; 12 um fingers carry 30% more per um than 2 um ones
XMTB INJ TG XS VSS sg13_lv_nmos w=49u l=1u ng=4
XMSA XS ENS VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6   ; about 10 ohm on, split like the tail
XMSB XS ENS VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMK CS NB_TAIL VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4   ; about 0.19 mA holds CS near 0.7 V before CORE_EN, too little to start the core

* tail gate
XRB NB_TAIL TG VSS rppd w=2u l=2u   ; about 300 ohm: follows NB_TAIL in under 1 ns

* common-gate stage: the other core's second harmonic enters through Cc at the low-impedance INJ
XMGA CS ENS INJ VSS sg13_lv_nmos w=20u l=0.13u ng=4   ; 40 um in two halves like the tail (120 um lost quadrature); gate on ENS, so it starts with the tail switch
XMGB CS ENS INJ VSS sg13_lv_nmos w=20u l=0.13u ng=4
XCC CC INJ cap_cmim w=45u l=45u   ; Cc about 3 pF, bottom plate on INJ

* tuning node
XRT VTUNE VT VSS rppd w=2u l=2u   ; about 300 ohm: keeps this core's 2f off the shared pin
XCT VT VSS cap_cmim w=58u l=58u   ; about 5 pF

* varactor bias string: taps 0.25 V apart below VB_VAR
XRS1 VB_VAR B2 VSS rppd w=2u l=7u   ; 1 kohm segments: the taps settle in about 2 ns
XRS2 B2 B3 VSS rppd w=2u l=7u
XRS3 B3 VSS VSS rppd w=2u l=11.5u
XCB2 B2 VSS cap_cmim w=18u l=18u
XCB3 B3 VSS cap_cmim w=18u l=18u

* varactors, three groups a side: tank -> Cs -> source/drain node; gate at VT, well at VDD
XCP1 TP VP1 cap_cmim w=27.4u l=27.4u   ; Cs 1.1 pF
XCP2 TP VP2 cap_cmim w=27.4u l=27.4u
XCP3 TP VP3 cap_cmim w=27.4u l=27.4u
XCN1 TN VN1 cap_cmim w=27.4u l=27.4u
XCN2 TN VN2 cap_cmim w=27.4u l=27.4u
XCN3 TN VN3 cap_cmim w=27.4u l=27.4u
XVP1A VP1 VT VP1 VDD sg13_lv_pmos w=22.5u l=1u ng=5   ; L = 1 um for matching; with Cs, the range that about 100 fF of tank wiring leaves; five fingers, so that the extraction shares out the junction areas alike in both cores
XVP1B VP1 VT VP1 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVP2A VP2 VT VP2 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVP2B VP2 VT VP2 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVP3A VP3 VT VP3 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVP3B VP3 VT VP3 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVN1A VN1 VT VN1 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVN1B VN1 VT VN1 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVN2A VN2 VT VN2 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVN2B VN2 VT VN2 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVN3A VN3 VT VN3 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XVN3B VN3 VT VN3 VDD sg13_lv_pmos w=22.5u l=1u ng=5
XRP1 VB_VAR VP1 VSS rppd w=0.5u l=11u   ; R_var about 6 kohm: a small loss on the tank
XRP2 B2 VP2 VSS rppd w=0.5u l=11u
XRP3 B3 VP3 VSS rppd w=0.5u l=11u
XRN1 VB_VAR VN1 VSS rppd w=0.5u l=11u
XRN2 B2 VN2 VSS rppd w=0.5u l=11u
XRN3 B3 VN3 VSS rppd w=0.5u l=11u

* Short R_var until CORE_EN so the varactor nodes settle with the string, then leave them on R_var.
XSP1 VB_VAR ENS VP1 VDD sg13_lv_pmos w=6u l=0.13u ng=2
XSP2 B2 ENS VP2 VDD sg13_lv_pmos w=6u l=0.13u ng=2
XSP3 B3 ENN VP3 VSS sg13_lv_nmos w=3u l=0.13u
XSN1 VB_VAR ENS VN1 VDD sg13_lv_pmos w=6u l=0.13u ng=2
XSN2 B2 ENS VN2 VDD sg13_lv_pmos w=6u l=0.13u ng=2
XSN3 B3 ENN VN3 VSS sg13_lv_nmos w=3u l=0.13u

* fixed tank capacitance
XCFP TP VSS cap_cmim w=22.8u l=22.8u   ; with about 100 fF of wiring a node: 2.91 to 3.52 GHz at tt on the extracted core, centred over the corners
XCFN TN VSS cap_cmim w=22.8u l=22.8u

* seed elements, one on each tank node
XCSP TP SEEDP cap_cmim w=7u l=7u   ; 75 fF: a 1.2 V edge gives about 50 mV
XCSN TN SEEDN cap_cmim w=7u l=7u
.ends qvco_core

* Both cores, with one enable driver for the two tail switches. The cores' probe nets carry the
* names that the flat extracted netlist gives them (XI_TG for XI's TG), which the drawing script
* also uses.
.subckt qvco_cores VDD VSS IP_T IN_T QP_T QN_T NB_TAIL_I NB_TAIL_Q VB_VAR VTUNE CORE_EN
+ SEED_I SEED_Q

* enable driver
* drawn in two mirrored halves, one beside each core
XE1PA ENN CORE_EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XE1PB ENN CORE_EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XE1NA ENN CORE_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XE1NB ENN CORE_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XE2PA ENS ENN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4   ; two tail switches, the common-gate devices and the pre-charge switches
XE2PB ENS ENN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XE2NA ENS ENN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XE2NB ENS ENN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* idle seed outputs: the N tank nodes see the same output stage as the driven P nodes, held
* high while running. A plain VSS there left the tanks unbalanced and moved the phase by up to 1.4 deg.
XDIP SIDLE_I VSS VDD VDD sg13_lv_pmos w=11u l=0.26u ng=2   ; as the seed block's output PMOS
XDIN SIDLE_I VSS VSS VSS sg13_lv_nmos w=1u l=0.13u   ; as its output NMOS, off
XDQP SIDLE_Q VSS VDD VDD sg13_lv_pmos w=11u l=0.26u ng=2
XDQN SIDLE_Q VSS VSS VSS sg13_lv_nmos w=1u l=0.13u

* cores
XI VDD VSS IP_T IN_T CSI CSQ NB_TAIL_I VTUNE VB_VAR ENS ENN SEED_I SIDLE_I
+ XI_TG XI_VT XI_VP1 XI_VP2 XI_VP3 XI_VN1 XI_VN2 XI_VN3 qvco_core
XQ VDD VSS QP_T QN_T CSQ CSI NB_TAIL_Q VTUNE VB_VAR ENS ENN SEED_Q SIDLE_Q
+ XQ_TG XQ_VT XQ_VP1 XQ_VP2 XQ_VP3 XQ_VN1 XQ_VN2 XQ_VN3 qvco_core
.ends qvco_cores
