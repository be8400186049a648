* QVCO LO buffer
.subckt qvco_buf VDD VSS IN OUT NB_BUF

* follower and sink
XMF DH IN OUT VSS sg13_lv_nmos w=40u l=0.18u ng=20   ; gm 9.9 mS at 1.2 mA, 29 fF on the tank; 0.18 um: lower VT, more sink headroom
XMS OUT NB_BUF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24   ; 24 units: 1.2 mA

* Open the follower's drain in power-down: the off sink would leak 0.6 uA through it at fast_hot.
XMH DH X VDD VDD sg13_lv_pmos w=60u l=0.2u ng=30   ; 60 ohm on at slow_cold; 0.2 um leaks a quarter of 0.13 um
XMD X NB_BUF VSS VSS sg13_lv_nmos w=2u l=0.5u   ; one unit pulls X low in about 4 ns
XMU X VSS VDD VDD sg13_lv_pmos w=0.15u l=4u   ; about 1 uA, weak against XMD
.ends qvco_buf
