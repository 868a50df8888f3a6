.subckt lanta_inbuf VDD VSS IN1 IN2 CAL1 CAL2 SEL_CAL ARM A B

* select
XS1 SELN SEL_CAL VDD VSS lanta_inbuf_inv
XS2 SELP SELN VDD VSS lanta_inbuf_inv

* arming: ARM high with both selected inputs low sets OPEN, and ARM low clears it
XLA LOWA IN1 SELN CAL1 SELP VDD VSS lanta_inbuf_monitor
XLB LOWB IN2 SELN CAL2 SELP VDD VSS lanta_inbuf_monitor
XOS SETN ARM LOWA LOWB VDD VSS lanta_inbuf_nand3
XOL OPEN SETN HOLDN VDD VSS lanta_inbuf_nand2
XOH HOLDN OPEN ARM VDD VSS lanta_inbuf_nand2

* path enables, shared by both paths
XEI ENIN OPEN SELN VDD VSS lanta_inbuf_and2
XEC ENCAL OPEN SELP VDD VSS lanta_inbuf_and2

* capture paths
XBA IN1 CAL1 ENIN ENCAL ARM A VDD VSS lanta_inbuf_path
XBB IN2 CAL2 ENIN ENCAL ARM B VDD VSS lanta_inbuf_path

XWS1 SELN VSS cparasitic c=2f $ estimated select wire to both paths
XWS2 SELP VSS cparasitic c=2f $ same
XWE1 ENIN VSS cparasitic c=3f $ estimated enable wire to both entry gates
XWE2 ENCAL VSS cparasitic c=3f $ same
XWO OPEN VSS cparasitic c=1f $ local wire
.ends lanta_inbuf

* nand-nand mux with the held output fed back into the second nand, then two sharpening stages
.subckt lanta_inbuf_path IN CAL ENIN ENCAL ARM OUT VDD VSS
XM1 N1 IN ENIN VDD VSS lanta_inbuf_entry
XM2 N2 CAL ENCAL VDD VSS lanta_inbuf_entry
XM3 N3 N1 N2 KEEPN VDD VSS lanta_inbuf_merge
XI1 N4 N3 VDD VSS lanta_inbuf_inv2
XI2 OUT N4 VDD VSS lanta_inbuf_inv4
XK KEEPN OUT ARM VDD VSS lanta_inbuf_keep
XW1 N3 VSS cparasitic c=1f $ local wire
XW2 N4 VSS cparasitic c=1f $ local wire
XW3 OUT VSS cparasitic c=4f $ wire to the four nand gates of the core
.ends lanta_inbuf_path

* high while the selected input is low
.subckt lanta_inbuf_monitor Y IN SELN CAL SELP VDD VSS
XN1 Y IN MIDI VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on the pin
XN2 MIDI SELN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small
XN3 Y CAL MIDC VSS sg13_lv_nmos w=0.3u l=0.13u $ small
XN4 MIDC SELP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small
XP1 MIDP IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small
XP2 MIDP SELN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small
XP3 Y CAL MIDP VDD sg13_lv_pmos w=0.6u l=0.13u $ small
XP4 Y SELP MIDP VDD sg13_lv_pmos w=0.6u l=0.13u $ small
.ends lanta_inbuf_monitor

* timed devices of the path: nmos at 0.15 um for area at no loss of drive, pmos at 0.2 um because
* a pmos at 0.13 um changes its current by about 2.4% per 2 nm of length mismatch, whatever its width

* the input nand of the mux: the pin drives the device next to the output
.subckt lanta_inbuf_entry Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ restores only, kept small for the pin
XP2 Y B VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as xp1
XN1 Y A MID VSS sg13_lv_nmos w=4u l=0.15u $ timed two-stack, pin near 15 ff with the monitor
XN2 MID B VSS VSS sg13_lv_nmos w=4u l=0.15u $ timed two-stack
.ends lanta_inbuf_entry

.subckt lanta_inbuf_merge Y A B C VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=4u l=0.2u $ timed rising output
XP2 Y B VDD VDD sg13_lv_pmos w=4u l=0.2u $ calibration input, same as xp1
XP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u $ hold input
XN1 Y A MID1 VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack, clear only
XN2 MID1 B MID2 VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack, clear only
XN3 MID2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack, clear only
.ends lanta_inbuf_merge

.subckt lanta_inbuf_nand2 Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ arming logic
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XN1 Y A MID VSS sg13_lv_nmos w=1u l=0.13u $ two-stack, matched to the pmos
XN2 MID B VSS VSS sg13_lv_nmos w=1u l=0.13u $ two-stack
.ends lanta_inbuf_nand2

.subckt lanta_inbuf_nand3 Y A B C VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ arming logic
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XN1 Y A MID1 VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack
XN2 MID1 B MID2 VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack
XN3 MID2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack
.ends lanta_inbuf_nand3

* keep = not (out and arm): holds the mux output high from the captured edge until ARM falls
.subckt lanta_inbuf_keep Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ light load on the output
XP2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same
XN1 Y A MID VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the output
XN2 MID B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same
.ends lanta_inbuf_keep

.subckt lanta_inbuf_and2 Y A B VDD VSS
XN YN A B VDD VSS lanta_inbuf_nand2
XI Y YN VDD VSS lanta_inbuf_inv2
.ends lanta_inbuf_and2

.subckt lanta_inbuf_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ select buffer
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ select buffer
.ends lanta_inbuf_inv

.subckt lanta_inbuf_inv2 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ fan-out of two into the last stage
XN Y A VSS VSS sg13_lv_nmos w=3u l=0.15u $ timed falling output into the last stage
.ends lanta_inbuf_inv2

* drives the four edge inputs of the core and their wire, 50 ps 10 to 90 percent at typical
.subckt lanta_inbuf_inv4 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=6.4u l=0.2u $ the drive of 4 um at 0.13 um, so the edge into the core keeps its shape
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u $ half the pmos
.ends lanta_inbuf_inv4
