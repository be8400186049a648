* qvco_seed: start-up seed edges for the two cores, from the CORE_EN edge.
*   CORE_EN  in   logic 0/VDD, the same line that closes the cores' tail switches
*   SEED_I   out  rising edge into core I's seed cap (~75 fF), aligned with the tail current's rise
*   SEED_Q   out  the same edge about T/4 = 80 ps later (3.143 GHz): Q lags I (the seed order sets
*                 the quadrature sense; the coupling then holds -90 deg)
* Both paths start at one shared input inverter, so CORE_EN sees one small gate. The I path has one
* more inverter (two stages, as the cores' ENN -> ENS switch driver), so SEED_I rises with the tail
* switch gates. The Q path has three more; its first drives a small cap_cmim that adds the rest of
* the T/4 delay. Inverters only: the delay is a real gate delay of the kit's devices and moves
* with the corner (about 60 to 110 ps), inside the T/16 to 7T/16 window from which the cores settle
* at -90 deg.
.subckt qvco_seed VDD VSS CORE_EN SEED_I SEED_Q
XP0 A CORE_EN VDD VDD sg13_lv_pmos w=2u l=0.13u       ; shared input stage: one small load on CORE_EN
XN0 A CORE_EN VSS VSS sg13_lv_nmos w=1u l=0.13u   ; NMOS of this inverter: half the PMOS width for about equal edges
* I path: A -> SEED_I (two stages from CORE_EN, in step with the cores' ENN -> ENS driver)
XP2 SEED_I A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2   ; drives the 75 fF seed cap: ~25 ps edge
XN2 SEED_I A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; NMOS of this inverter: half the PMOS width for about equal edges
* Q path: A -> D -> E -> SEED_Q; node D carries the delay cap
XP4 D A VDD VDD sg13_lv_pmos w=2u l=0.13u             ; weak stage into XCD: the extra delay
XN4 D A VSS VSS sg13_lv_nmos w=1u l=0.13u   ; NMOS of this inverter: half the PMOS width for about equal edges
XCD D VSS cap_cmim w=2u l=2u                           ; ~6 fF: trims the Q path to T/4 later at tt
XP5 E D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   ; restores the edge after the delay node
XN5 E D VSS VSS sg13_lv_nmos w=2u l=0.13u   ; NMOS of this inverter: half the PMOS width for about equal edges
XP6 SEED_Q E VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2   ; as XP2: equal edge into the equal seed cap
XN6 SEED_Q E VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; NMOS of this inverter: half the PMOS width for about equal edges
.ends qvco_seed
