* QVCO bias
.subckt qvco_bias VDD VSS IREF BIAS_EN FAST NB_TAIL NB_BUF NB_DET VB_VAR

* logic inputs, buffered locally
XI1P ENB BIAS_EN VDD VDD sg13_lv_pmos w=2u l=0.13u        ; ENB: pull-downs, IREF TG, static switches
XI1N ENB BIAS_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XI2P EN ENB VDD VDD sg13_lv_pmos w=2u l=0.18u             ; EN: ~20 um of switch gates; l=0.18u: off in power-down, leaks 1/3
XI2N EN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XI3P FX FAST VDD VDD sg13_lv_pmos w=1u l=0.13u            ; first stage: small load on the FAST line
XI3N FX FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI4P FF FX VDD VDD sg13_lv_pmos w=1u l=0.18u              ; FF = FAST buffered: resets the delay cap
XI4N FF FX VSS VSS sg13_lv_nmos w=1u l=0.13u
* Hold the drive phase D about 10 ns past FAST's fall: the CORE_EN edge pulls charge from the tail
* lines through Cc while the common-source nodes settle, and the wide diodes restore it. DLY is
* charged from a copy of IREF into a MIM, so the delay follows neither MOS corner.
XDRN DLY FF VSS VSS sg13_lv_nmos w=1u l=0.13u             ; reset while FAST (beats XDPU while EN rises)
XDCS DCS VP SS VDD sg13_lv_pmos w=1u l=0.3u              ; 1/4 unit copy: ~12 uA
XDSW DLY FF DCS VDD sg13_lv_pmos w=1u l=0.13u             ; no current while FAST
XCD DLY VSS cap_cmim w=10u l=10u                          ; C_d ~150 fF: the drive holds about 10 ns after FAST falls, until the CS nodes have settled
XDPU DLY EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; power-down: DLY high = drive off
XI5P X1 DLY VDD VDD sg13_lv_pmos w=1u l=0.18u             ; small: light load on the slow DLY ramp
XI5N X1 DLY VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI6P X2 X1 VDD VDD sg13_lv_pmos w=3u l=0.13u             ; squares up the slow DLY edge for DA and DP
XI6N X2 X1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XI7P DA X2 VDD VDD sg13_lv_pmos w=3u l=0.18u              ; DA (drive on = 1): the diodes' source switches (~140 um NMOS gate);
*                                                           ; the PMOS only acts at wake-up (small, long: power-down leakage)
XI7N DA X2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XI11P DP X2 VDD VDD sg13_lv_pmos w=2u l=0.18u             ; DP: same stage as DA, drives only the FAST-line pull-up, so the
XI11N DP X2 VSS VSS sg13_lv_nmos w=3u l=0.13u             ; copies stop with the diodes (equal charge in and out of NB_*)
XI8P DB DA VDD VDD sg13_lv_pmos w=2u l=0.13u              ; DB: drives DC
XI8N DB DA VSS VSS sg13_lv_nmos w=1u l=0.13u
XI9P DC DB VDD VDD sg13_lv_pmos w=1u l=0.18u              ; DC (drive on = 1): M1F drain switch
XI9N DC DB VSS VSS sg13_lv_nmos w=1u l=0.13u
XI10P DD DC VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2        ; DD (drive on = 0): head switch (~0.6 pF), M1F gate pull-down;
XI10N DD DC VSS VSS sg13_lv_nmos w=2u l=0.13u             ; last: the copies are already off at their gates

* ---- master: IREF into the unit diode ----
XMSIN IREF EN VGT VSS sg13_lv_nmos w=2u l=0.13u           ; IREF path switch, open in power-down: a TG, as
XMSIP IREF ENB VGT VDD sg13_lv_pmos w=8u l=0.13u ng=2     ; an NMOS alone at 0.62 V cannot pass 50 uA at slow_cold
XM0 VGT VGT VSS VSS sg13_lv_nmos w=2u l=0.5u              ; unit device of the macro: 50 uA, VGS ~0.56 V tt
XPDG VGT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down: master gate to VSS

* ---- steady PMOS line VP (unit PMOS w=4u l=0.3u at 50 uA, VSG ~0.68 V tt) ----
XM1 M1D VGT VSS VSS sg13_lv_nmos w=2u l=0.5u              ; 1:1 copy into the PMOS diode VP
XS1 VP EN M1D VSS sg13_lv_nmos w=2u l=0.13u               ; stacks M1's leakage when VP is pulled up (~3 mV on)
XHSS SS ENB VDD VDD sg13_lv_pmos w=25u l=0.3u ng=5        ; steady head: same drop per current as XHS (~35 mV at 0.16 mA), so
*                                                           ; VP and GPF sit alike and M1, M1F see equal VDS; stacks in power-down
XMP0 VP VP SS VDD sg13_lv_pmos w=4u l=0.3u                ; PMOS line diode, 1 unit
XPUP VP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u            ; power-down: VP to VDD (copies off, stacked with XHSS)

* ---- FAST line GPF: 8 units from VGT while D; copies at 3x. M1F's gate joins VGT through a TG
* that opens (X2 rising, DA falling) as the FAST line jumps to VDD (DP) and before M1F stops, so little
* of either reaches VGT (the steady mirrors and VB_VAR's reference hang on VGT). The TG is wide: at
* slow_cold only its PMOS conducts at 0.62 V. GPF's diode shares the copies' head switch ----
XSGN VGT DA GNF VSS sg13_lv_nmos w=8u l=0.13u ng=2        ; TG, NMOS half (off at slow_cold)
XSGP VGT X2 GNF VDD sg13_lv_pmos w=16u l=0.13u ng=4       ; TG, PMOS half: ~1.4 kohm at slow_cold into M1F's ~0.1 pF
XPDN GNF DD VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; after D and in power-down: M1F's gate to VSS
XM1F M1FD GNF VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8      ; 8 units: 0.4 mA charges the FAST line (~1 pF) in ~2 ns
XS1F GPF DC M1FD VSS sg13_lv_nmos w=8u l=0.13u ng=2       ; drain switch (DC): ~8 mV on (M1F's VDS sets the FAST level at slow corners); stacks its leakage
XHS SF DD VDD VDD sg13_lv_pmos w=500u l=0.3u ng=100       ; head switch of the FAST line: 3.2 mA, ~35 mV; off in power-down,
*                                                           ; stacked with the off copies (l=0.3u: a third of l=0.13u's leakage)
XMP0F GPF GPF SF VDD sg13_lv_pmos w=32u l=0.3u ng=8       ; FAST line diode, 8 units
XPUG GPF DP VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4       ; FAST line to VDD on the DP edge, with the diodes' source
*                                                           ; switches (DA): copies and diodes stop together

* ---- tail reference VFT: a 1.18-unit diode over a 1/36 replica of the tail's switch (w=60u/36) ----
XMPT VFT VP SS VDD sg13_lv_pmos w=4u l=0.3u              ; 1 unit copy: 50 uA
XMT VFT VFT MTS VSS sg13_lv_nmos w=2.35u l=0.5u           ; 1.18 units: the tails run 15% below 36 units, which keeps the fast corners
*                                                           ; below the swing where the cores' second harmonic falls off
XRT MTS EN VSS VSS sg13_lv_nmos w=1.67u l=0.13u           ; 1/36 of the tail switch, gate at VDD like CORE_EN
XPDT VFT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down pull-down

* ---- tail output NB_TAIL, one line for both cores: R_f into C_f, and during D two diodes of
* 24 fingers at XMT's density with 24/36 replica switches at their sources (on = DA) and two
* 24-unit copies from the FAST line. Both tails hang on this one line, so the drive devices'
* mismatch reaches both alike ----
XRFI VFT NB_TAIL VSS rppd w=0.5u l=95u                    ; R_f ~50 kohm a core, 25 kohm with XRFQ: with C_f, pole ~0.5 MHz on mirror noise
XRFQ VFT NB_TAIL VSS rppd w=0.5u l=95u
XCFI VSS NB_TAIL VSS VSS sg13_lv_nmos w=250u l=2u ng=50   ; C_f ~6 pF MOS a core (inverted at ~0.6 V, 5 um fingers: low ESR);
*                                                           ; with 2 x (Cc + Cg) ~15 pF: 0.1 pC moves NB_TAIL 1.1%
XCFQ VSS NB_TAIL VSS VSS sg13_lv_nmos w=250u l=2u ng=50
XMPFI NB_TAIL GPF SF VDD sg13_lv_pmos w=97.6u l=0.3u ng=24 ; FAST copy, 24 units +1.7% (trims the diode's drop to VFT's): 1.2 mA
XMPFQ NB_TAIL GPF SF VDD sg13_lv_pmos w=97.6u l=0.3u ng=24
XMWI NB_TAIL NB_TAIL SWI VSS sg13_lv_nmos w=56.4u l=0.5u ng=24 ; wide diode at XMT's density, 24 fingers a core: ~1 ns recovery from the CORE_EN kick
XMWQ NB_TAIL NB_TAIL SWQ VSS sg13_lv_nmos w=56.4u l=0.5u ng=24
XRWI SWI DA VSS VSS sg13_lv_nmos w=40u l=0.13u ng=24      ; its source switch: 24 fingers like XRT's (24/36 of the tail switch)
XRWQ SWQ DA VSS VSS sg13_lv_nmos w=40u l=0.13u ng=24
XPDTI NB_TAIL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; power-down pull-downs
XPDTQ NB_TAIL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- buffer / detector reference NB_BUF (the sinks have no source switch: bare unit diode) ----
XMPB NB_BUF VP SS VDD sg13_lv_pmos w=4u l=0.3u           ; 1 unit copy: 50 uA
XMB NB_BUF NB_BUF VSS VSS sg13_lv_nmos w=2u l=0.5u        ; unit diode: 96 sink units at 50 uA each
XCB VSS NB_BUF VSS VSS sg13_lv_nmos w=120u l=2u ng=24    ; ~3 pF MOS: holds NB_BUF through the release and buffer kicks
XRGB GPF GPB VSS rppd w=2u l=2u                           ; ~300 ohm into its copies' gates: they stop as late as the diode
XMPBF NB_BUF GPB SF VDD sg13_lv_pmos w=44.6u l=0.3u ng=12 ; FAST copy, 12 units -7% (its source switch adds ~5 mV): 0.55 mA
XMBW NB_BUF NB_BUF SBW VSS sg13_lv_nmos w=24u l=0.5u ng=12 ; FAST wide diode, 12 units
XSBW SBW DA VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12      ; its source switch: wide (~10 ohm), ~6 mV at 0.6 mA
XPDB NB_BUF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; power-down pull-down
XRD NB_BUF NB_DET VSS rppd w=0.5u l=19u                   ; 10 kohm: isolates detector kicks from the buffer sinks
XPDD NB_DET ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; power-down pull-down

* ---- varactor bias VB_VAR (qvco_vbvar below). X is passed twice, so that benches/vbloop.sp can
* break the follower's loop between M4's drain and M5's gate ----
XRVG VGT VGTV VSS rppd w=0.5u l=4.8u                      ; 2.5 kohm into the VB_VAR mirror gates: ~0.5 ns
*                                                           ; (10 kohm let VB_VAR's reference settle too late)
XVB VDD VSS VGTV GNF DC DB EN ENB X X VB_VAR qvco_vbvar
.ends qvco_bias

* VB_VAR = I*R + VSG4. A 50 uA copy flows through R into a unit diode; the unit follower M3 (unit
* sink) takes the diode's VGS back off, so G = I*R and a late VGT moves the level about 3:1,
* not 10:1 as a bare I*R would. M4 senses VB_VAR from G, M5 shunts the load current in from VDD.
* During the drive phase D (GNF = VGT, DC = 1) M4B (2x M4 at M4's density, own 300 uA sink)
* pulls X down fast without moving the level, and M5B (4x M5) adds the drive the network needs
* at the slow corners; M5B's head gate rises slowly after D, so it fades out.
* Power-down: G and X at VDD (M4, M5 off), VB_VAR at VSS, M5B stacked under its head switch.
.subckt qvco_vbvar VDD VSS VGTV GNF DC DB EN ENB X XG VB_VAR

* level branch: A = I*R + VGS(MD), G = A - VGS(M3) = I*R
XM2 M2D VGTV VSS VSS sg13_lv_nmos w=2u l=0.5u             ; unit copy: 50 uA
XS2 VPV EN M2D VSS sg13_lv_nmos w=2u l=0.13u
XMPV0 VPV VPV VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4      ; wide PMOS diode: VSG ~0.45 V
XPUV VPV EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPV AS VPV VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4        ; 1:1 copy into A
XSPV A ENB AS VDD sg13_lv_pmos w=6u l=0.3u ng=2           ; off in power-down: 1.9 nA at fast_hot (4.5 nA at l=0.13u),
*                                                           ; and 6u keeps its 0.1 V drop at slow_cold
XRV A AD VSS rppd w=0.5u l=3u                             ; ~1.6 kohm, 80 mV: sets the level (0.92 V tt); +-10% of
*                                                           ; a small I*R offsets the follower's own spread
XMD AD AD VSS VSS sg13_lv_nmos w=2u l=0.5u                ; unit diode: cancels M3's VGS (same density)
XM3 VDD A G VSS sg13_lv_nmos w=2u l=0.5u                  ; unit follower: low-impedance G
XM3S M3D VGTV VSS VSS sg13_lv_nmos w=2u l=0.5u            ; unit sink: 50 uA
XS3 G EN M3D VSS sg13_lv_nmos w=2u l=0.13u
XPUGV G EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* follower and shunt
XM4 X G VB_VAR VDD sg13_lv_pmos w=12u l=0.3u ng=2         ; 150 uA, VSG ~0.79 V; small gate (~40 fF) so that G
*                                                           ; comes down from VDD in ~3 ns at wake-up
XM4S M4SD VGTV VSS VSS sg13_lv_nmos w=12u l=1u ng=6       ; ~150 uA; l=1u stays saturated with X down to ~0.12 V
XS4 X EN M4SD VSS sg13_lv_nmos w=4u l=0.13u
XM5 VB_VAR XG VDD VDD sg13_lv_pmos w=40u l=0.3u ng=10     ; 0.4 mA at VSD 0.18 V (slow_cold); no wider: at fast_hot
*                                                           ; X must stay 0.2 V below VB_VAR for M4
XCM X VB_VAR cap_cmim w=20u l=20u                         ; Miller ~0.6 pF: 64 deg margin at tt into the 4 pF network
XPUX X EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPDV VB_VAR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* drive phase D
XM4B XB G VB_VAR VDD sg13_lv_pmos w=24u l=0.3u ng=4       ; 2x M4 at 2x its current: same VSG, so D keeps the level
XM4BS M4BD GNF VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6     ; 6 units from the FAST line's gate: 300 uA
XS4BS XB DC M4BD VSS sg13_lv_nmos w=4u l=0.13u
XS4B X DC XB VSS sg13_lv_nmos w=4u l=0.13u                ; transmission gate: X is up to 0.8 V at fast_hot
XS4BP X DB XB VDD sg13_lv_pmos w=4u l=0.13u
XM5B VB_VAR XG SB VDD sg13_lv_pmos w=160u l=0.3u ng=20    ; 4x M5: the network draws 1 to 3 mA in the first ns
XHB SB HG VDD VDD sg13_lv_pmos w=200u l=0.3u ng=20        ; head switch; l=0.3u: stacked off-current 35 nA at
*                                                           ; fast_hot (l=0.13u: 140 nA)
XHGP HG DC VDD VDD sg13_lv_pmos w=1u l=0.5u               ; HB off within about 5 ns of the end of D: VB_VAR settles with the main loop
XHGN HG DC VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends qvco_vbvar
