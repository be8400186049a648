cs2f: one core's common-source second harmonic against its swing (R4)
* Core I alone (core Q's tail bias held at 0 V, so it stays at rest), biased from a unit diode fed
* iref (the swing follows the tail current: 32 units of iref), seeded at 5 ns. The post reads the
* second harmonic of CSI, its amplitude and its phase against the peaks of |v| (0 deg: CSI highest
* at the peaks), over the last 8 cycles of 40 ns.
.include ../ip/qvco_cores.sp
.include ../ip/tank_inductor.sp
.param iref=50u vt=0.6 wire_c=100f
VDD vdd 0 {vdd}
IRI vdd nbi {iref}
XDI nbi nbi 0 0 sg13_lv_nmos w=2u l=0.5u
CNI nbi 0 10p
VNQ nbq 0 0
VVB vbv 0 0.9
RVB vbv vbvar 500
VTU vtu 0 {vt}
RTU vtu vtune 1k
VEN en0 0 pwl(0 0 5n 0 5.05n {vdd})
REN en0 coreen 100
VSI si0 0 pwl(0 0 5.05n 0 5.1n {vdd})
RSI si0 seedi 50
VSQ seedq 0 0
XC vdd 0 ip in qp qn nbi nbq vbvar vtune coreen seedi seedq qvco_cores
XL1 ip vdd tank_inductor
XL2 in vdd tank_inductor
XL3 qp vdd tank_inductor
XL4 qn vdd tank_inductor
CB1 ip 0 {45f+wire_c}
CB2 in 0 {45f+wire_c}
CB3 qp 0 {45f+wire_c}
CB4 qn 0 {45f+wire_c}
.option method=gear reltol=1e-4
.save v(ip) v(in) v(xc.csi)
.tran 4p 40n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $inputdir/wave.txt v(ip) v(in) v(xc.csi)
.endc
.end
