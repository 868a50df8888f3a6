.subckt lanta_inbuf VDD VSS IN1 IN2 CAL1 CAL2 SEL_CAL ARM A B

* ARM low clears the hold of both paths
XS3 ARMN ARM VDD VSS lanta_inbuf_inv

* capture paths
XBA IN1 CAL1 SEL_CAL ENIN ARMN A LOWA XDLA VDD VSS lanta_inbuf_path
XBB IN2 CAL2 SEL_CAL ENIN ARMN B LOWB XDLB VDD VSS lanta_inbuf_path

* arming: the gates see each edge a delay after the arming logic does. OPEN sets while ARM is
* high and, on both paths, the pin, the middle of the delay and the delayed copy are low, so a
* pair that follows at once still meets gates that are fully open. It also sets as both delayed
* copies fall, once ARM has been high during a delayed edge, because the next pair is then a
* whole low phase away. ARM low clears both latches.
XOS SET1N ARM LOWA LOWB VDD VSS lanta_inbuf_set
XQA XDANY XDLA XDLB VDD VSS lanta_inbuf_nand2s
XQS SQN ARM XDANY VDD VSS lanta_inbuf_nand2s
XQL SEEN SQN SEENH VDD VSS lanta_inbuf_nand2s
XQH SEENH SEEN ARM VDD VSS lanta_inbuf_nand2s
XOF SET2N SEEN XDLA XDLB VDD VSS lanta_inbuf_set
XOL OPEN SET1N SET2N HOLDN VDD VSS lanta_inbuf_open
XOH HOLDN OPEN ARM VDD VSS lanta_inbuf_nand2

* the gates' enable comes from a buffer, so it is equally stiff whichever term set OPEN and
* whatever the arming inputs do while the pair passes
XE1 ENINN OPEN VDD VSS lanta_inbuf_eninv
XE2 ENIN ENINN VDD VSS lanta_inbuf_enbuf

XWE ENIN VSS cparasitic c=3f $ estimated enable wire to both gates
XWR ARMN VSS cparasitic c=2f $ estimated wire to both paths
.ends lanta_inbuf

* mux and delay, then the gate that ARM opens, and the stages that hold the output from the
* captured edge until ARM falls
.subckt lanta_inbuf_path IN CAL SEL_CAL ENIN ARMN OUT LOW XDL VDD VSS
* each path has its own select lines, so an edge that couples into the mux's gates through their
* channel stays in its own path
XS1 SELN SEL_CAL VDD VSS lanta_inbuf_inv
XS2 SELP SELN VDD VSS lanta_inbuf_sel
XM M IN SELN SELP CAL SELP SELN VDD VSS lanta_inbuf_mux
XI XN M VDD VSS lanta_inbuf_first
XD1 D1 XN VDD VSS lanta_inbuf_delay
XD2 D2 D1 VDD VSS lanta_inbuf_delay
XD3 D3 D2 VDD VSS lanta_inbuf_delay
XD4 D4 D3 VDD VSS lanta_inbuf_delay
XD5 D5 D4 VDD VSS lanta_inbuf_delay
XD6 D6 D5 VDD VSS lanta_inbuf_delay
XD7 D7 D6 VDD VSS lanta_inbuf_delay
XD8 D8 D7 VDD VSS lanta_inbuf_taper
XD9 XD D8 VDD VSS lanta_inbuf_last
XG G XD ENIN VDD VSS lanta_inbuf_gate
XT T G VDD VSS lanta_inbuf_drive
XZ Z T KEEP VDD VSS lanta_inbuf_hold
XO OUT Z VDD VSS lanta_inbuf_inv4
XK KEEP Z ARMN VDD VSS lanta_inbuf_keep
XL LOW M D5 XD VDD VSS lanta_inbuf_nor3
XN XDL D7 VDD VSS lanta_inbuf_mon
XWS SELN VSS cparasitic c=1f $ local wire
XWP SELP VSS cparasitic c=1f $ local wire
XW1 XD VSS cparasitic c=1f $ local wire
XW2 Z VSS cparasitic c=1f $ local wire
XW3 OUT VSS cparasitic c=4f $ wire to the four nand gates of the core
.ends lanta_inbuf_path

* timed devices of the path: nmos at 0.15 um for area at no loss of drive, pmos at 0.2 um because
* a pmos at 0.13 um changes its current by about 2.4% per 2 nm of length mismatch, whatever its width.
* The delay's stages are at 0.13 um, because at 0.2 um a 100 ps high level did not pass them at the
* slow corner; the calibration inputs pass the same stages, so the offset step measures their
* mismatch with the rest of the buffer's offset.

* transmission-gate mux: the selected source drives the node through a gate that stays on, so
* the node keeps the pin's edge and draws its charge from the source
.subckt lanta_inbuf_mux Y A SA SAN B SB SBN VDD VSS
XN1 A SA Y VSS sg13_lv_nmos w=2u l=0.13u $ with xp1, the node follows the pin 12 ps later at typical
XP1 A SAN Y VDD sg13_lv_pmos w=3u l=0.13u $ passes the high level
XN2 B SB Y VSS sg13_lv_nmos w=2u l=0.13u $ calibration input, same as xn1
XP2 B SBN Y VDD sg13_lv_pmos w=3u l=0.13u $ same as xp1
.ends lanta_inbuf_mux

* first inverter after the mux
.subckt lanta_inbuf_first Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.2u $ timed, rise matched to the fall
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.15u $ timed falling edge into the delay
.ends lanta_inbuf_first

* the delay: light stages, which must exceed the opening of the gates at every corner
.subckt lanta_inbuf_delay Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ light
XN Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 0.4 of the pmos: at half, a 100 ps high level shrank to 35 ps at slow
.ends lanta_inbuf_delay

* grows the delay stage by 1.4 towards the last stage
.subckt lanta_inbuf_taper Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ 1.4 times the delay stage
XN Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ half the pmos
.ends lanta_inbuf_taper

* last stage of the delay, drives the gate and the arming monitor
.subckt lanta_inbuf_last Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ 1.4 times the stage before
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pmos
.ends lanta_inbuf_last

* drives the hold stage's timed device
.subckt lanta_inbuf_drive Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.2u $ timed rising edge into the hold stage
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.15u $ half the pmos
.ends lanta_inbuf_drive

* Y = not (A and EN): passes the delayed edge once the gate is open
.subckt lanta_inbuf_gate Y A EN VDD VSS
XN1 Y A MID VSS sg13_lv_nmos w=1.5u l=0.15u $ timed two-stack into one inverter
XN2 MID EN VSS VSS sg13_lv_nmos w=1.5u l=0.15u $ enable, fully on before the edge
XP1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.2u $ restores between edges, light load on the edge
XP2 Y EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds the output high while the gate is shut
.ends lanta_inbuf_gate

* Y = not (A or KEEP): falls on the captured edge into the last stage, and KEEP holds it low
.subckt lanta_inbuf_hold Y A KEEP VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=3u l=0.15u $ timed falling output into the last stage
XN2 Y KEEP VSS VSS sg13_lv_nmos w=1u l=0.13u $ hold
XP1 MP A VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores when ARM falls, two-stack
XP2 Y KEEP MP VDD sg13_lv_pmos w=1u l=0.13u $ two-stack
.ends lanta_inbuf_hold

* KEEP = not (Z or ARMN): high from the captured edge until ARM falls
.subckt lanta_inbuf_keep Y A B VDD VSS
XP1 MID A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ two-stack, light load on the output
XP2 Y B MID VDD sg13_lv_pmos w=0.5u l=0.13u $ two-stack
XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on the output
XN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ clears when ARM falls
.ends lanta_inbuf_keep

* the delayed copy, inverted, for the arming logic: it takes the stage ahead of the taper, so it
* switches with the taper's output, and it keeps the shared arming gates off the delay, whose
* coupling from one path's edge into the other's would move the reading
.subckt lanta_inbuf_mon Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ rising output sets the latch after a low phase
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 0.4 of the pmos
.ends lanta_inbuf_mon

* Y high while the pin, the middle of the delay and the delayed copy are low, so a high level
* longer than half the delay cannot hide inside it
.subckt lanta_inbuf_nor3 Y A B C VDD VSS
XP1 MID1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ three-stack pull-up
XP2 MID2 B MID1 VDD sg13_lv_pmos w=1.5u l=0.13u $ three-stack
XP3 Y C MID2 VDD sg13_lv_pmos w=1.5u l=0.13u $ three-stack
XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on the edge
XN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same
XN3 Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same
.ends lanta_inbuf_nor3

.subckt lanta_inbuf_nand2 Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ arming logic
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XN1 Y A MID VSS sg13_lv_nmos w=1u l=0.13u $ two-stack, matched to the pmos
XN2 MID B VSS VSS sg13_lv_nmos w=1u l=0.13u $ two-stack
.ends lanta_inbuf_nand2

.subckt lanta_inbuf_nand2s Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ light, sets before the high level ends
XP2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as xp1
XN1 Y A MID VSS sg13_lv_nmos w=0.5u l=0.13u $ two-stack
XN2 MID B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ two-stack
.ends lanta_inbuf_nand2s

.subckt lanta_inbuf_set Y A B C VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ arming logic
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as xp1
XN1 Y A MID1 VSS sg13_lv_nmos w=2u l=0.13u $ three-stack, falling output sets the latch
XN2 MID1 B MID2 VSS sg13_lv_nmos w=2u l=0.13u $ three-stack
XN3 MID2 C VSS VSS sg13_lv_nmos w=2u l=0.13u $ three-stack
.ends lanta_inbuf_set

.subckt lanta_inbuf_open Y A B C VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=3u l=0.13u $ rising output opens the gates
XP2 Y B VDD VDD sg13_lv_pmos w=3u l=0.13u $ same as xp1
XP3 Y C VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds
XN1 Y A MID1 VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack, clears on ARM low
XN2 MID1 B MID2 VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack
XN3 MID2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ three-stack
.ends lanta_inbuf_open

.subckt lanta_inbuf_eninv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ clears only
XN Y A VSS VSS sg13_lv_nmos w=3u l=0.13u $ falling output opens the gates
.ends lanta_inbuf_eninv

.subckt lanta_inbuf_sel Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ holds the mux gates against the pin's edge
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ same
.ends lanta_inbuf_sel

.subckt lanta_inbuf_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ select buffer
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ select buffer
.ends lanta_inbuf_inv

* drives the enable of both gates and its wire
.subckt lanta_inbuf_enbuf Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u $ rising enable into both gates
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ clears only
.ends lanta_inbuf_enbuf

* drives the four edge inputs of the core and their wire, 50 ps 10 to 90 percent at typical
.subckt lanta_inbuf_inv4 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=6.4u l=0.2u $ the drive of 4 um at 0.13 um, so the edge into the core keeps its shape
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u $ half the pmos
.ends lanta_inbuf_inv4
