* bdrv: bench CMOS driver for the macro's logic inputs, two inverters of kit devices, so that every
* control edge that reaches the macro is a real edge whatever source drives it (bench only).
*   A  in (bench source)   Y  out (to the macro's pin)   VDD VSS  the bench supply
.subckt bdrv A Y VDD VSS
XP1 M A VDD VDD sg13_lv_pmos w=2u l=0.13u            ; input stage: light load on the source
XN1 M A VSS VSS sg13_lv_nmos w=1u l=0.13u            ; half the PMOS width: about equal edges
XP2 Y M VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2       ; output stage: ~50 ps edges into the pins' inverters
XN2 Y M VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; half the PMOS width: about equal edges
.ends bdrv
