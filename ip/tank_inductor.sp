* tank_inductor: lumped half of a core's tank inductor, from a tank node to the VDD centre tap.
*   A   tank node (IP_T, IN_T, QP_T or QN_T), DC = VDD, swing about +-0.45 V at 3.143 GHz
*   B   centre tap, to VDD
* It stands for one half of a 3 nH differential spiral that lies outside the drawn core and stays a
* model: 1.5 nH with a series loss for Q = 10 at 3.143 GHz, R = 2*pi*3.143e9*1.5e-9/10 = 2.96 ohm.
* These are the only ideal L and R of the macro. The lead and winding capacitance (estimate for a
* spiral of this size, 10 fF to the supply) uses the kit's wire-load element so it follows the
* cap corner.
.subckt tank_inductor A B
L1 A n1 1.5n                        ; half of the 3 nH differential tank inductance
R1 n1 B 2.96                        ; series loss: Q = omega*L/R = 10 at 3.143 GHz
XCL A B cparasitic c=10f            ; lead and winding capacitance (estimate), to the AC-grounded tap
.ends tank_inductor
