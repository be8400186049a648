* Tank half-inductor
* It stands for half of a 3 nH differential spiral outside the drawn core, and is the only ideal L
* and R of the macro: R = 2 pi 3.143 GHz 1.5 nH / 10 for Q = 10.
.subckt tank_inductor A B
L1 A n1 1.5n
R1 n1 B 2.96
XCL A B cparasitic c=10f   ; lead and winding capacitance, estimate
.ends tank_inductor
