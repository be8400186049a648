* mixer_load: bench model of one LO phase's load, the gates of a Gilbert switching quad (R8).
*   G    input, the LO phase from qvco_buf OUT (AC-coupled here; its DC does not matter)
*   VDD  supply     VSS  ground
* This phase drives two switches of the quad (M1 in pair A, M4 in pair B), AC-coupled through
* 0.5 pF and biased through rppd. Their partners (M2, M3) take the opposite LO phase in a real
* quad: here an ideal mirror of sg about vb drives them, so each pair's source node moves as in a
* real quad (it follows the higher gate) without the partner gates loading the buffer under test.
* The gate bias vb is a replica: a switch-sized device at 0.5 mA stood on 0.30 V, so at the LO
* crossing (0.5 mA in each switch) each pair's source, the tail sink's VDS, sits near 0.30 V.
* (A fixed 0.8 V bias, as first planned, leaves the sources near 0.1 V on this kit.)
* Nodes for a bench: sg (switch gates), vb (gate bias), sa / sb (pair sources = sink VDS), ifp, ifn.
.subckt mixer_load G VDD VSS
XCW G VSS cparasitic c=20f ; estimated LO routing from the buffer to the mixer
XCC G sg cap_cmim w=18.25u l=18.25u ; 0.5 pF (333 um2 at 1.5 fF/um2) >> switch-gate C: divider ~0.9
XRB vb sg VSS rppd w=0.5u l=9.6u ; ~5 kohm: coupling corner ~64 MHz; >> 1/(w Cg) ~1.5 kohm at 3.1 GHz
* replica gate bias (bench): vb = 0.30 V + VGS(switch at 0.5 mA)
IREP VDD vb 0.5m
XMREP vb vb vrs VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; replica of one switch at its crossing current
VRS vrs VSS 0.30
XCB vb VSS cap_cmim w=40u l=40u ; 2.4 pF bench decoupling of the bias node
* partner gates: the opposite LO phase, an ideal mirror of sg about vb (bench only)
BPART gp VSS v=2*v(vb)-v(sg)
* switching quad: pair A (M1 this phase, M2 partner) on sa, pair B (M3 partner, M4 this phase) on sb
XM1 ifp sg sa VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; switch as planned (R8)
XM2 ifn gp sa VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; partner, opposite phase
XM3 ifp gp sb VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; partner, opposite phase
XM4 ifn sg sb VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; switch as planned (R8)
* tail sinks, 1 mA per pair (bench NMOS mirror, 10:1 from 100 uA)
IT VDD nt 100u
XMT nt nt VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2 ; sink reference diode
XTA sa nt VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20 ; pair A sink: wide for VDSAT < 0.25 V
XTB sb nt VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20 ; pair B sink
* drain loads: 1 mA per side, ~200 ohm rppd
XRLP VDD ifp VSS rppd w=4u l=3u ; IF+ load, ~0.2 V drop
XRLN VDD ifn VSS rppd w=4u l=3u ; IF- load
.ends mixer_load
