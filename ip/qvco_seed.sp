* QVCO seed
.subckt qvco_seed VDD VSS CORE_EN SEED_I SEED_Q

* buffer CORE_EN
XB1P CEB CORE_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XB1N CEB CORE_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P CED CEB VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2   ; 0.26 um: off in power-down, leaks a sixth
XB2N CED CEB VSS VSS sg13_lv_nmos w=2u l=0.13u

* delay the I edge by the resistor and the gate load only
XRI CED DELAY_I VSS rppd w=1u l=11.5u                     ; 3 kohm as XRQ, so the driver and gate terms cancel
XP2I DRIVE_I DELAY_I VDD VDD sg13_lv_pmos w=1u l=0.13u        ; resets only: small load on DELAY_I
XN2I DRIVE_I DELAY_I FOOT_I VSS sg13_lv_nmos w=4u l=0.13u     ; pulls the output gate (about 40 fF) down in about 75 ps
XF2I FOOT_I CED VSS VSS sg13_lv_nmos w=4u l=0.13u         ; stacked under XN2I: about 5x less leakage in power-down

* drive core I's seed cap
XP3I SEED_I DRIVE_I VDD VDD sg13_lv_pmos w=11u l=0.26u ng=2   ; 0.26 um: 6x less leakage than 0.13 um for half the drive; about 120 ps edge into 75 fF
XN3I SEED_I DRIVE_I VSS VSS sg13_lv_nmos w=1u l=0.13u         ; holds SEED_I low in power-down

* delay the Q edge by the same resistor and the added cap
XRQ CED DELAY_Q VSS rppd w=1u l=11.5u                     ; as XRI
XCQ DELAY_Q VSS cap_cmim w=4.1u l=4.1u                        ; 26 fF: R C ln2 of 55 ps plus the slower threshold crossing gives T/4 at tt
XP2Q DRIVE_Q DELAY_Q VDD VDD sg13_lv_pmos w=1u l=0.13u        ; as XP2I
XN2Q DRIVE_Q DELAY_Q FOOT_Q VSS sg13_lv_nmos w=4u l=0.13u     ; as XN2I
XF2Q FOOT_Q CED VSS VSS sg13_lv_nmos w=4u l=0.13u         ; as XF2I

* drive core Q's seed cap
XP3Q SEED_Q DRIVE_Q VDD VDD sg13_lv_pmos w=11u l=0.26u ng=2   ; as XP3I: equal output stages
XN3Q SEED_Q DRIVE_Q VSS VSS sg13_lv_nmos w=1u l=0.13u         ; as XN3I
.ends qvco_seed
