* qvco_buf: LO buffer, one per LO phase (four in the macro). NMOS source follower whose gate is
* DC-coupled to a tank node, into the AC-coupled gates of a mixer switching quad (~0.1 pF with
* wire and detector). Sink: 24 copies of the macro's unit bias device (1.2 mA). A PMOS header,
* switched by a small level detector on NB_BUF, opens the VDD path in power-down: without it the
* off sink (48 um at VGS = 0) leaks ~0.6 uA at fast_hot through the follower.
*   VDD     in   supply, 1.08 .. 1.32 V
*   VSS     in   ground
*   IN      in   tank node: DC = VDD (centre tap) + ~0.43 V peak at 3.143 GHz, ~225 ohm source
*   OUT     out  LO phase: CM = VDD - VGS (0.55 V tt, 0.39 V slow_cold), gain ~0.79 into the load
*   NB_BUF  in   sink bias from qvco_bias: unit NMOS diode at 50 uA (~0.56 V tt); 0 V = power-down
* Active: X ~ 5 mV (detector on), header on; X falls ~3.5 ns after NB_BUF rises.
* Power-down: NB_BUF = 0, X = VDD, header and sink off: ~90 nA from VDD at fast_hot.
.subckt qvco_buf VDD VSS IN OUT NB_BUF
XMF DH IN OUT VSS sg13_lv_nmos w=40u l=0.18u ng=20 ; follower: gm 9.9 mS at 1.2 mA tt, Cin ~29 fF; L = 0.18u has a lower VT than 0.13u here (+30 mV OUT CM, more sink VDS at the trough)
XMS OUT NB_BUF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 ; sink: 24 x unit (2u/0.5u per finger) = 1.2 mA, mirrors NB_BUF
XMH DH X VDD VDD sg13_lv_pmos w=60u l=0.2u ng=30 ; header: ~60 ohm on at slow_cold (swing -1%), ~55 nA off at fast_hot (0.13u would leak 4x)
XMD X NB_BUF VSS VSS sg13_lv_nmos w=2u l=0.5u ; detector: one unit device, ~50 uA on pulls X (~0.15 pF) low in ~4 ns
XMU X VSS VDD VDD sg13_lv_pmos w=0.15u l=4u ; pull-up: ~1 uA, weak against XMD; holds X at VDD in power-down
.ends qvco_buf
