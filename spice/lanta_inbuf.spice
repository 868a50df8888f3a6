.subckt lanta_inbuf VDD VSS IN1 IN2 CAL1 CAL2 SEL_CAL A B
XS1 SELN SEL_CAL VDD VSS lanta_inbuf_inv
XS2 SELP SELN VDD VSS lanta_inbuf_inv
XBA IN1 CAL1 SELN SELP A VDD VSS lanta_inbuf_path
XBB IN2 CAL2 SELN SELP B VDD VSS lanta_inbuf_path
XWS1 SELN VSS cparasitic c=2f $ estimated select wire to both paths
XWS2 SELP VSS cparasitic c=2f $ same
.ends lanta_inbuf

* nand-nand mux and two sharpening stages; the amplifier sees a 4x inverter
.subckt lanta_inbuf_path IN CAL SELN SELP OUT VDD VSS
XM1 N1 IN SELN VDD VSS lanta_inbuf_nand
XM2 N2 CAL SELP VDD VSS lanta_inbuf_nand
XM3 N3 N1 N2 VDD VSS lanta_inbuf_nand
XI1 N4 N3 VDD VSS lanta_inbuf_inv2
XI2 OUT N4 VDD VSS lanta_inbuf_inv4
XW1 N3 VSS cparasitic c=1f $ local wire
XW2 N4 VSS cparasitic c=1f $ local wire
XW3 OUT VSS cparasitic c=4f $ wire to the four nand gates of the core
.ends lanta_inbuf_path

* small input gate keeps the pin near 3 fF for the 50 ohm source
.subckt lanta_inbuf_nand Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ input gate near 3 ff for the 50 ohm source
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XN1 Y A MID VSS sg13_lv_nmos w=1u l=0.13u $ two-stack, matched to the pmos
XN2 MID B VSS VSS sg13_lv_nmos w=1u l=0.13u $ two-stack
.ends lanta_inbuf_nand

.subckt lanta_inbuf_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ select buffer
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ select buffer
.ends lanta_inbuf_inv

.subckt lanta_inbuf_inv2 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ fan-out of two into the last stage
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pmos
.ends lanta_inbuf_inv2

* drives four nand gates of 2 um and their wire, under 25 ps 10 to 90 percent
.subckt lanta_inbuf_inv4 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u $ edge under 25 ps into four 2 um nand inputs
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u $ half the pmos
.ends lanta_inbuf_inv4
