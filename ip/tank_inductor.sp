* Tank half-inductor
.subckt tank_inductor A B

* Model half of the 3 nH differential spiral, which lies outside the drawn core. These are the
* macro's only ideal L and R: R = 2 pi 3.143 GHz 1.5 nH / 10 for Q = 10.
L1 A n1 1.5n
R1 n1 B 2.96
XCL A B cparasitic c=10f   ; lead and winding capacitance, estimate
.ends tank_inductor
