coupling: the cores' coupling, directed runs of the design review (R3, R4, R5)
* Seed window (R4): the Q seed tq after I's, at T/16 (20 ps) and 7T/16 (135 ps): both must settle
* at -90 deg. Core offset (R3, R5): dcq of extra capacitance on each of core Q's tank nodes (10 fF
* is a 0.3% lower free-running frequency, about 10 MHz); the static error d obeys
* sin(2d) = df/df_L, so the settled phase gives the lock range df_L, and a larger dcq finds where
* the lock is lost.
* The cores cell with its four tank inductors and 45 fF a tank node (buffer input and wiring), a
* bench bias (unit diodes from 50 uA, 10 pF each; VB_VAR 0.9 V through 500 ohm), CORE_EN at 5 ns and
* the two seed edges from bench sources through 50 ohm: I with the tail switches, Q tq later. The
* post (qvco.phase) reads the settled phase of Q against I and the lock time from CORE_EN.
.include ../ip/qvco_cores.sp
.include ../ip/tank_inductor.sp
.param tq=80p vt=0.6 dcq=0 vbv=0.9
VDD vdd 0 {vdd}
IRI vdd nbi 50u
XDI nbi nbi 0 0 sg13_lv_nmos w=2u l=0.5u
CNI nbi 0 10p
IRQ vdd nbq 50u
XDQ nbq nbq 0 0 sg13_lv_nmos w=2u l=0.5u
CNQ nbq 0 10p
VVB vbv 0 {vbv}
RVB vbv vbvar 500
VTU vtu 0 {vt}
RTU vtu vtune 1k
VEN en0 0 pwl(0 0 5n 0 5.05n {vdd})
REN en0 coreen 100
VSI si0 0 pwl(0 0 5.05n 0 5.1n {vdd})
RSI si0 seedi 50
VSQ sq0 0 pwl(0 0 {5.05n+tq} 0 {5.1n+tq} {vdd})
RSQ sq0 seedq 50
XC vdd 0 ip in qp qn nbi nbq vbvar vtune coreen seedi seedq qvco_cores
XL1 ip vdd tank_inductor
XL2 in vdd tank_inductor
XL3 qp vdd tank_inductor
XL4 qn vdd tank_inductor
CB1 ip 0 45f
CB2 in 0 45f
CB3 qp 0 {45f+dcq}
CB4 qn 0 {45f+dcq}
.option method=gear reltol=1e-4
.save v(ip) v(in) v(qp) v(qn)
.tran 4p 130n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $inputdir/wave.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
