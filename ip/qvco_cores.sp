* qvco_cores: the two super-harmonic coupled NMOS LC cores (I and Q) of stopstart_qvco, in one cell.
*   IP_T IN_T   in/out  core I tank nodes: DC = VDD through tank_inductor, about +-0.35 V at 3.143 GHz
*   QP_T QN_T   in/out  core Q tank nodes
*   NB_TAIL_I   in      tail bias of core I from qvco_bias (unit-device gate voltage, ~0.6 V tt;
*   NB_TAIL_Q   in      0 V in power-down), one per core
*   VB_VAR      in      varactor source/drain/well bias, ~0.9 V (0 V in power-down)
*   VTUNE       in      tuning voltage 0.1 to 1.1 V: up means less inversion, less C, higher f
*   CORE_EN     in      logic 0/VDD: closes the series tail switches (core on)
*   SEED_I      in      seed edge for core I (from qvco_seed), rising with the tail current
*   SEED_Q      in      seed edge for core Q, about T/4 later: Q lags I
* Per core: cross-coupled NMOS pair; NMOS tail whose gate is biased through R_b from NB_TAIL and
* AC-coupled (Cc) to the other core's common-source node (the super-harmonic coupling: in
* quadrature the two 2f ripples are in antiphase); a series NMOS switch at the tail's source on
* CORE_EN; PMOS inversion-mode varactors (gate at VTUNE; source, drain and n-well at VB_VAR) coupled
* to the tank by cap_cmim (R7); the seed edge coupled to the + tank node by a small cap_cmim.
* Tank (architecture, tank and frequency): 1.5 nH halves (tank_inductor, outside this cell) with
* about 1.6 pF a side at 3.143 GHz; amplitude (2/pi) I_tail Rp_diff.
* The coupling's sense was settled on these transistors (R4): with the tail at 1.6 mA the tank swing
* stays below the point (about 1.9 to 2.1 Vppd) above which the 2f coupling favours 0/180 deg, and
* -90 deg is the attractor from seeds between T/16 and 7T/16. Open: where VB_VAR - VTUNE sits at
* the varactors' C-V knee (about 0.4 to 0.55 V) the cores drift toward 0 deg (doc/failures.md).
.subckt qvco_cores VDD VSS IP_T IN_T QP_T QN_T NB_TAIL_I NB_TAIL_Q VB_VAR VTUNE CORE_EN
+ SEED_I SEED_Q

* ---- CORE_EN: the block's own inverters drive both tail switches and Ck with one edge ----
XE1P ENN CORE_EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2    ; first stage: small load on the enable line
XE1N ENN CORE_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; NMOS of this inverter: half the PMOS width for about equal edges
XE2P ENS ENN VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8       ; drives two switch gates and 2 x Ck (~0.6 pF): ~80 ps edge
XE2N ENS ENN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4   ; NMOS of this inverter: half the PMOS width for about equal edges

* ================= core I =================
* cross-coupled pair: four separate instances a side (the kit draws dL, dW once per instance, R5)
XMI1A IP_T IN_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4     ; 32 um a side: gm ~20 mS at 0.8 mA, gm*Rp/2 ~ 6
XMI1B IP_T IN_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; as XMI1A: a separate instance, its own mismatch draw (R5)
XMI1C IP_T IN_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; as XMI1A: a separate instance, its own mismatch draw (R5)
XMI1D IP_T IN_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; as XMI1A: a separate instance, its own mismatch draw (R5)
XMI2A IN_T IP_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; other side of the pair, as XMI1A
XMI2B IN_T IP_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; as XMI2A: a separate instance, its own mismatch draw (R5)
XMI2C IN_T IP_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; as XMI2A: a separate instance, its own mismatch draw (R5)
XMI2D IN_T IP_T CSI VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; as XMI2A: a separate instance, its own mismatch draw (R5)
* tail: 32 unit devices (2u fingers as the unit w=2u l=0.5u): 1.6 mA, for 1.4 Vppd at the tank,
* below the swing where the coupling's sense turns (about 1.9 to 2.1 Vppd, R4); long L for output resistance
XMTI CSI TGI XSI VSS sg13_lv_nmos w=64u l=0.5u ng=32   ; 32 units: 1.6 mA
* series switch at the tail's source: ~10 ohm on (16 mV at 1.6 mA); off, it stacks the tail in
* power-down and holds the core off until CORE_EN (R2)
XMSI XSI ENS VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12   ; ~10 ohm at VGS = VDD
* tail gate: DC from NB_TAIL_I through R_b, 2f from core Q's common-source node through Cc
XRBI NB_TAIL_I TGI VSS rppd w=2u l=2u               ; R_b ~300 ohm: tau = R_b (Cc+Ck+Cg) ~0.5 ns, >> 16 ohm of the gate at 2f
XCCI CSQ TGI cap_cmim w=26u l=26u                  ; Cc ~1 pF vs Cg ~0.4 pF + Ck: ~0.6 of the 2f swing reaches the gate
* keeper: one unit from NB_TAIL_I holds CSI near its running level while the tail switch is open
* (left floating, CSI is pumped above VDD through Cc); 25 uA a device keeps gm*Rp/2 well under 1
XMKI CSI NB_TAIL_I VSS VSS sg13_lv_nmos w=2u l=0.5u   ; one unit: 50 uA
* kick cancel: at CORE_EN, CSQ falls ~0.2 V and pulls TGI down through Cc (~0.2 pC); the enable
* edge (0 to VDD) brings the same charge back through Ck
XCKI ENS TGI cap_cmim w=11u l=11u                    ; Ck ~0.18 pF = 0.22 pC / 1.2 V
* per-core filtering of VTUNE and VB_VAR: the varactors' 2f current must not reach the other core
* (a shared, unfiltered VTUNE coupled the cores directly and pulled them to 0/180 deg)
XRTI VTUNE VTI VSS rppd w=0.5u l=4u                   ; ~2 kohm into XCT: corner ~40 MHz
XCTI VTI VSS cap_cmim w=36u l=36u                     ; ~1.9 pF: 13 ohm at 2f
XRWI VB_VAR VVI VSS rppd w=0.5u l=1u                  ; ~0.5 kohm for the varactor bias: the 2f is already small behind R_var
XCWI VVI VSS cap_cmim w=36u l=36u   ; ~1.9 pF, as XCTI
* varactors: tank -> Cs -> S/D/W node biased from VVI through R_var; gate at VTI. The oxide sees
* the node's swing divided by Cs:Cv, and never the tank's peak (R7)
XCSIP IP_T VIP cap_cmim w=50u l=50u                    ; Cs ~3.75 pF: ~2.5x Cv max, keeps most of the varactor range
XCSIN IN_T VIN cap_cmim w=50u l=50u   ; as XCSIP, on the - node
XVIP1 VIP VTI VIP VIP sg13_lv_pmos w=56u l=0.5u ng=16 ; five instances a side, L = 0.5 um (R5):
XVIP2 VIP VTI VIP VIP sg13_lv_pmos w=56u l=0.5u ng=16 ; 140 um2, Cv ~0.5 pF (VTUNE 1.1 V)
XVIP3 VIP VTI VIP VIP sg13_lv_pmos w=56u l=0.5u ng=16 ; to ~1.7 pF (VTUNE 0.1 V)
XVIP4 VIP VTI VIP VIP sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIP1: a separate instance, its own mismatch draw (R5)
XVIP5 VIP VTI VIP VIP sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIP1: a separate instance, its own mismatch draw (R5)
XVIN1 VIN VTI VIN VIN sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIP1, on the - node
XVIN2 VIN VTI VIN VIN sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIN1: a separate instance, its own mismatch draw (R5)
XVIN3 VIN VTI VIN VIN sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIN1: a separate instance, its own mismatch draw (R5)
XVIN4 VIN VTI VIN VIN sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIN1: a separate instance, its own mismatch draw (R5)
XVIN5 VIN VTI VIN VIN sg13_lv_pmos w=56u l=0.5u ng=16   ; as XVIN1: a separate instance, its own mismatch draw (R5)
XRVIP VVI VIP VSS rppd w=0.5u l=3u                  ; R_var ~1.6 kohm: tau ~8 ns on the varactor node; costs ~7% of Rp
XRVIN VVI VIN VSS rppd w=0.5u l=3u   ; as XRVIP, on the - node
* fixed tank capacitance: puts 3.143 GHz inside the tuning curve with room at both ends
XCFIP IP_T VSS cap_cmim w=22u l=22u                      ; ~0.73 pF
XCFIN IN_T VSS cap_cmim w=22u l=22u   ; as XCFIP, on the - node
* seed: the edge on SEED_I into the + node; a matched cap on the - node (to VSS) keeps the tank symmetric
XCSDI IP_T SEED_I cap_cmim w=7u l=7u                   ; ~75 fF: a 1.2 V edge gives ~50 mV, >> the mismatch kick
XCSMI IN_T VSS cap_cmim w=7u l=7u   ; matched to XCSDI, on the - node

* ================= core Q =================
* cross-coupled pair: four separate instances a side (the kit draws dL, dW once per instance, R5)
XMQ1A QP_T QN_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4     ; 32 um a side: gm ~20 mS at 0.8 mA, gm*Rp/2 ~ 6
XMQ1B QP_T QN_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI1B
XMQ1C QP_T QN_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI1C
XMQ1D QP_T QN_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI1D
XMQ2A QN_T QP_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI2A
XMQ2B QN_T QP_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI2B
XMQ2C QN_T QP_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI2C
XMQ2D QN_T QP_T CSQ VSS sg13_lv_nmos w=8u l=0.13u ng=4   ; copy for core Q of XMI2D
* tail: 32 unit devices (2u fingers as the unit w=2u l=0.5u): 1.6 mA, for 1.4 Vppd at the tank,
* below the swing where the coupling's sense turns (about 1.9 to 2.1 Vppd, R4); long L for output resistance
XMTQ CSQ TGQ XSQ VSS sg13_lv_nmos w=64u l=0.5u ng=32   ; copy for core Q of XMTI
* series switch at the tail's source: ~10 ohm on (16 mV at 1.6 mA); off, it stacks the tail in
* power-down and holds the core off until CORE_EN (R2)
XMSQ XSQ ENS VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12   ; copy for core Q of XMSI
* tail gate: DC from NB_TAIL_Q through R_b, 2f from core I's common-source node through Cc
XRBQ NB_TAIL_Q TGQ VSS rppd w=2u l=2u               ; R_b ~300 ohm: tau = R_b (Cc+Ck+Cg) ~0.5 ns, >> 16 ohm of the gate at 2f
XCCQ CSI TGQ cap_cmim w=26u l=26u                  ; Cc ~1 pF vs Cg ~0.4 pF + Ck: ~0.6 of the 2f swing reaches the gate
* keeper: one unit from NB_TAIL_Q holds CSQ near its running level while the tail switch is open
* (left floating, CSQ is pumped above VDD through Cc); 25 uA a device keeps gm*Rp/2 well under 1
XMKQ CSQ NB_TAIL_Q VSS VSS sg13_lv_nmos w=2u l=0.5u   ; copy for core Q of XMKI
* kick cancel: at CORE_EN, CSI falls ~0.2 V and pulls TGQ down through Cc (~0.2 pC); the enable
* edge (0 to VDD) brings the same charge back through Ck
XCKQ ENS TGQ cap_cmim w=11u l=11u                    ; Ck ~0.18 pF = 0.22 pC / 1.2 V
* per-core filtering of VTUNE and VB_VAR: the varactors' 2f current must not reach the other core
* (a shared, unfiltered VTUNE coupled the cores directly and pulled them to 0/180 deg)
XRTQ VTUNE VTQ VSS rppd w=0.5u l=4u                   ; ~2 kohm into XCT: corner ~40 MHz
XCTQ VTQ VSS cap_cmim w=36u l=36u                     ; ~1.9 pF: 13 ohm at 2f
XRWQ VB_VAR VVQ VSS rppd w=0.5u l=1u                  ; ~0.5 kohm for the varactor bias: the 2f is already small behind R_var
XCWQ VVQ VSS cap_cmim w=36u l=36u   ; copy for core Q of XCWI
* varactors: tank -> Cs -> S/D/W node biased from VVQ through R_var; gate at VTQ. The oxide sees
* the node's swing divided by Cs:Cv, and never the tank's peak (R7)
XCSQP QP_T VQP cap_cmim w=50u l=50u                    ; Cs ~3.75 pF: ~2.5x Cv max, keeps most of the varactor range
XCSQN QN_T VQN cap_cmim w=50u l=50u   ; copy for core Q of XCSIN
XVQP1 VQP VTQ VQP VQP sg13_lv_pmos w=56u l=0.5u ng=16 ; five instances a side, L = 0.5 um (R5):
XVQP2 VQP VTQ VQP VQP sg13_lv_pmos w=56u l=0.5u ng=16 ; 140 um2, Cv ~0.5 pF (VTUNE 1.1 V)
XVQP3 VQP VTQ VQP VQP sg13_lv_pmos w=56u l=0.5u ng=16 ; to ~1.7 pF (VTUNE 0.1 V)
XVQP4 VQP VTQ VQP VQP sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIP4
XVQP5 VQP VTQ VQP VQP sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIP5
XVQN1 VQN VTQ VQN VQN sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIN1
XVQN2 VQN VTQ VQN VQN sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIN2
XVQN3 VQN VTQ VQN VQN sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIN3
XVQN4 VQN VTQ VQN VQN sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIN4
XVQN5 VQN VTQ VQN VQN sg13_lv_pmos w=56u l=0.5u ng=16   ; copy for core Q of XVIN5
XRVQP VVQ VQP VSS rppd w=0.5u l=3u                  ; R_var ~1.6 kohm: tau ~8 ns on the varactor node; costs ~7% of Rp
XRVQN VVQ VQN VSS rppd w=0.5u l=3u   ; copy for core Q of XRVIN
* fixed tank capacitance: puts 3.143 GHz inside the tuning curve with room at both ends
XCFQP QP_T VSS cap_cmim w=22u l=22u                      ; ~0.73 pF
XCFQN QN_T VSS cap_cmim w=22u l=22u   ; copy for core Q of XCFIN
* seed: the edge on SEED_Q into the + node; a matched cap on the - node (to VSS) keeps the tank symmetric
XCSDQ QP_T SEED_Q cap_cmim w=7u l=7u                   ; ~75 fF: a 1.2 V edge gives ~50 mV, >> the mismatch kick
XCSMQ QN_T VSS cap_cmim w=7u l=7u   ; copy for core Q of XCSMI
.ends qvco_cores
