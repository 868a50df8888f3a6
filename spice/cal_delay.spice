* load units
* an nmos unit has its gate on the path node and source and drain on a switch node. with
* the switch node low, a channel forms once the path node is a threshold above it and the
* gate capacitance joins the node; with the switch node high no channel can form. the
* pmos unit is the mirror image and is on with its switch node high. no switch sits in
* series with the load and the switch node carries dc only, so the step does not depend
* on a switch resistance, and one unit is far smaller than the least cap_cmim. the units
* of one bit are a single kit device with m, which ngspice evaluates once
.subckt cal_delay_cap VSS A S l=0.92u units=1
XN S A S VSS sg13_lv_nmos w=0.15u l={l} ng=1 m={units} $ least width, the length sets the step
.ends cal_delay_cap

.subckt cal_delay_pcap VDD A S l=0.97u units=1
XP S A S VDD sg13_lv_pmos w=0.15u l={l} ng=1 m={units} $ least width, the length sets the step
.ends cal_delay_pcap

* switch node driver, S = !C
* the device that holds the on state and the wire load scale with the units, so that
* every bit sees the same switch node bounce per unit. the bounce adds to the step, and
* a driver resized alone breaks the binary weights.
.subckt cal_delay_sw VDD VSS C S wn=0.15u wp=0.3u ng=1 cw=0.05f
XN S C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} $ from the instance
XP S C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} $ from the instance
XW S VSS cparasitic c={cw}
.ends cal_delay_sw

.subckt cal_delay_inv VDD VSS A Y wn=0.5u wp=0.75u ng=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} $ from the instance
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} $ from the instance
.ends cal_delay_inv

.subckt cal_delay_nand2 VDD VSS A B Y wn=1u wp=0.75u
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng=1 $ from the instance, 2-stack
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 $ from the instance, 2-stack
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 $ from the instance
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 $ from the instance
.ends cal_delay_nand2

* mode decode, static
.subckt cal_delay_nor3 VDD VSS A B C Y
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select line
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select line
XNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select line
XPC u1 C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 3-stack, static
XPB u2 B u1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 3-stack, static
XPA Y A u2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 3-stack, static
.ends cal_delay_nor3

* path entry, Y = !(A & RN | L & R), with RN = !R
* A takes the launch edge and L the ring edge, each through devices of the same size and
* place. the enables are wide so that the idle signal input hardly matters, and the
* pull-up is split into two stacks of opposite order.
.subckt cal_delay_entry VDD VSS A RN L R Y
XNA Y A ma VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ 2-stack into the bank driver
XNRN ma RN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ static enable, wide
XNL Y L ml VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ same as XNA
XNR ml R VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ same as XNRN
XPA1 p1 A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ half of the launch pull-up
XPRN1 p1 RN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ static enable, wide
XPL1 Y L p1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ half of the ring pull-up
XPR1 Y R p1 VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ static enable, wide
XPL2 p2 L VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ mirrored half
XPR2 p2 R VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ mirrored half
XPA2 Y A p2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ mirrored half
XPRN2 Y RN p2 VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ mirrored half
.ends cal_delay_entry

* coarse bank on two nodes of opposite edge
* bit 4 is one nmos unit on each node, and every higher bit holds half of its units as
* nmos and half as pmos units on each node. the nmos unit adds more to a falling node and
* the pmos unit more to a rising one, so the mix gives both edges the same step.
* each node has its own switch nodes, so that the bounce from one node does not reach
* the units on the other. the pmos switch node is driven from the nmos one.
.subckt cal_delay_coarse VDD VSS A B C4 C5 C6 C7 C8 C9 C10
XNA4 VDD VSS C4 na4 cal_delay_sw wn=0.15u wp=0.3u ng=1 cw=0.05f $ 1 unit
XNB4 VDD VSS C4 nb4 cal_delay_sw wn=0.15u wp=0.3u ng=1 cw=0.05f $ 1 unit
XNA5 VDD VSS C5 na5 cal_delay_sw wn=0.15u wp=0.3u ng=1 cw=0.05f $ 1 unit
XPA5 VDD VSS na5 pa5 cal_delay_sw wn=0.3u wp=0.3u ng=1 cw=0.05f $ 1 unit
XNB5 VDD VSS C5 nb5 cal_delay_sw wn=0.15u wp=0.3u ng=1 cw=0.05f $ 1 unit
XPB5 VDD VSS nb5 pb5 cal_delay_sw wn=0.3u wp=0.3u ng=1 cw=0.05f $ 1 unit
XNA6 VDD VSS C6 na6 cal_delay_sw wn=0.3u wp=0.3u ng=1 cw=0.1f $ 2 units
XPA6 VDD VSS na6 pa6 cal_delay_sw wn=0.3u wp=0.6u ng=1 cw=0.1f $ 2 units
XNB6 VDD VSS C6 nb6 cal_delay_sw wn=0.3u wp=0.3u ng=1 cw=0.1f $ 2 units
XPB6 VDD VSS nb6 pb6 cal_delay_sw wn=0.3u wp=0.6u ng=1 cw=0.1f $ 2 units
XNA7 VDD VSS C7 na7 cal_delay_sw wn=0.6u wp=0.3u ng=1 cw=0.2f $ 4 units
XPA7 VDD VSS na7 pa7 cal_delay_sw wn=0.4u wp=1.2u ng=1 cw=0.2f $ 4 units
XNB7 VDD VSS C7 nb7 cal_delay_sw wn=0.6u wp=0.3u ng=1 cw=0.2f $ 4 units
XPB7 VDD VSS nb7 pb7 cal_delay_sw wn=0.4u wp=1.2u ng=1 cw=0.2f $ 4 units
XNA8 VDD VSS C8 na8 cal_delay_sw wn=1.2u wp=0.6u ng=1 cw=0.4f $ 8 units
XPA8 VDD VSS na8 pa8 cal_delay_sw wn=0.8u wp=2.4u ng=1 cw=0.4f $ 8 units
XNB8 VDD VSS C8 nb8 cal_delay_sw wn=1.2u wp=0.6u ng=1 cw=0.4f $ 8 units
XPB8 VDD VSS nb8 pb8 cal_delay_sw wn=0.8u wp=2.4u ng=1 cw=0.4f $ 8 units
XNA9 VDD VSS C9 na9 cal_delay_sw wn=2.4u wp=1.2u ng=1 cw=0.8f $ 16 units
XPA9 VDD VSS na9 pa9 cal_delay_sw wn=1.6u wp=4.8u ng=2 cw=0.8f $ 16 units
XNB9 VDD VSS C9 nb9 cal_delay_sw wn=2.4u wp=1.2u ng=1 cw=0.8f $ 16 units
XPB9 VDD VSS nb9 pb9 cal_delay_sw wn=1.6u wp=4.8u ng=2 cw=0.8f $ 16 units
XNA10 VDD VSS C10 na10 cal_delay_sw wn=4.8u wp=2.4u ng=2 cw=1.6f $ 32 units
XPA10 VDD VSS na10 pa10 cal_delay_sw wn=3.2u wp=9.6u ng=4 cw=1.6f $ 32 units
XNB10 VDD VSS C10 nb10 cal_delay_sw wn=4.8u wp=2.4u ng=2 cw=1.6f $ 32 units
XPB10 VDD VSS nb10 pb10 cal_delay_sw wn=3.2u wp=9.6u ng=4 cw=1.6f $ 32 units

XA4N VSS A na4 cal_delay_cap l=0.92u units=1
XB4N VSS B nb4 cal_delay_cap l=0.92u units=1
XA5N VSS A na5 cal_delay_cap l=0.92u units=1
XA5P VDD A pa5 cal_delay_pcap l=0.97u units=1
XB5N VSS B nb5 cal_delay_cap l=0.92u units=1
XB5P VDD B pb5 cal_delay_pcap l=0.97u units=1
XA6N VSS A na6 cal_delay_cap l=0.92u units=2
XA6P VDD A pa6 cal_delay_pcap l=0.97u units=2
XB6N VSS B nb6 cal_delay_cap l=0.92u units=2
XB6P VDD B pb6 cal_delay_pcap l=0.97u units=2
XA7N VSS A na7 cal_delay_cap l=0.92u units=4
XA7P VDD A pa7 cal_delay_pcap l=0.97u units=4
XB7N VSS B nb7 cal_delay_cap l=0.92u units=4
XB7P VDD B pb7 cal_delay_pcap l=0.97u units=4
XA8N VSS A na8 cal_delay_cap l=0.92u units=8
XA8P VDD A pa8 cal_delay_pcap l=0.97u units=8
XB8N VSS B nb8 cal_delay_cap l=0.92u units=8
XB8P VDD B pb8 cal_delay_pcap l=0.97u units=8
XA9N VSS A na9 cal_delay_cap l=0.92u units=16
XA9P VDD A pa9 cal_delay_pcap l=0.97u units=16
XB9N VSS B nb9 cal_delay_cap l=0.92u units=16
XB9P VDD B pb9 cal_delay_pcap l=0.97u units=16
XA10N VSS A na10 cal_delay_cap l=0.92u units=32
XA10P VDD A pa10 cal_delay_pcap l=0.97u units=32
XB10N VSS B nb10 cal_delay_cap l=0.92u units=32
XB10P VDD B pb10 cal_delay_pcap l=0.97u units=32
.ends cal_delay_coarse

* fine bank, nmos units of the least length on the same two nodes
* the switch nodes are stiffer than in the coarse bank, since their bounce adds to the step
.subckt cal_delay_fine VDD VSS A B C0 C1 C2 C3
XNA0 VDD VSS C0 na0 cal_delay_sw wn=0.6u wp=0.3u ng=1 cw=0.05f $ 1 unit
XNB0 VDD VSS C0 nb0 cal_delay_sw wn=0.6u wp=0.3u ng=1 cw=0.05f $ 1 unit
XNA1 VDD VSS C1 na1 cal_delay_sw wn=1.2u wp=0.3u ng=1 cw=0.1f $ 2 units
XNB1 VDD VSS C1 nb1 cal_delay_sw wn=1.2u wp=0.3u ng=1 cw=0.1f $ 2 units
XNA2 VDD VSS C2 na2 cal_delay_sw wn=2.4u wp=0.6u ng=1 cw=0.2f $ 4 units
XNB2 VDD VSS C2 nb2 cal_delay_sw wn=2.4u wp=0.6u ng=1 cw=0.2f $ 4 units
XNA3 VDD VSS C3 na3 cal_delay_sw wn=4.8u wp=1.2u ng=2 cw=0.4f $ 8 units
XNB3 VDD VSS C3 nb3 cal_delay_sw wn=4.8u wp=1.2u ng=2 cw=0.4f $ 8 units

XA0 VSS A na0 cal_delay_cap l=0.13u units=1
XB0 VSS B nb0 cal_delay_cap l=0.13u units=1
XA1 VSS A na1 cal_delay_cap l=0.13u units=2
XB1 VSS B nb1 cal_delay_cap l=0.13u units=2
XA2 VSS A na2 cal_delay_cap l=0.13u units=4
XB2 VSS B nb2 cal_delay_cap l=0.13u units=4
XA3 VSS A na3 cal_delay_cap l=0.13u units=8
XB3 VSS B nb3 cal_delay_cap l=0.13u units=8
.ends cal_delay_fine

* one path, five inverting stages from LAUNCH to OUTN
* the ring closes from OUTN to the entry gate, which ignores L while R is low, so the
* launch edge and the ring edge pass the same stages and OUTN keeps the same loads in
* both modes. XD sets the edge into the bank in both modes, and its strength against that
* of the bank stages evens out the steps of rising and falling edges.
.subckt cal_delay_path VDD VSS LAUNCH RING OUTN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10
XRN VDD VSS RING ringn cal_delay_inv wn=1u wp=1.5u $ static enable
XE VDD VSS LAUNCH ringn OUTN RING entry cal_delay_entry
XD VDD VSS entry drive cal_delay_inv wn=8u wp=12u ng=4 $ edge into the bank
XA VDD VSS drive bank_a cal_delay_inv wn=20u wp=40u ng=10 $ fine step from the least unit, equal edges
XB VDD VSS bank_a bank_b cal_delay_inv wn=20u wp=40u ng=10 $ same as XA
XC VDD VSS bank_b OUTN cal_delay_inv wn=20u wp=40u ng=10 $ same load on bank_b as on bank_a

XCB VDD VSS bank_a bank_b C4 C5 C6 C7 C8 C9 C10 cal_delay_coarse
XFB VDD VSS bank_a bank_b C0 C1 C2 C3 cal_delay_fine

XW1 entry VSS cparasitic c=1f
XW2 drive VSS cparasitic c=2f
XW3 bank_a VSS cparasitic c=6f
XW4 bank_b VSS cparasitic c=6f
XW5 OUTN VSS cparasitic c=3f
.ends cal_delay_path

* output select, OUT = !OUTN & SELL | !COMMONN & SELC
* each mux inverts its own select lines, so that the kick of one output edge on a select
* line does not reach the other output
.subckt cal_delay_mux VDD VSS OUTN COMMONN SELL SELC OUT
XIL VDD VSS SELL selln cal_delay_inv wn=1u wp=1.5u $ holds the line against the output edge
XIC VDD VSS SELC selcn cal_delay_inv wn=1u wp=1.5u $ same as XIL
XNA OUT OUTN mid VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ 2-stack
XNB OUT selln mid VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ 2-stack
XNC mid COMMONN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ 2-stack
XND mid selcn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ 2-stack
XPB u1 selln VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 $ static, wide, next to the supply
XPA OUT OUTN u1 VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ the rising output edge is the timed one
XPD u2 selcn VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 $ same as XPB
XPC OUT COMMONN u2 VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ same as XPA
XW1 mid VSS cparasitic c=0.3f
XW2 selln VSS cparasitic c=0.5f
XW3 selcn VSS cparasitic c=0.5f
.ends cal_delay_mux

* true single-phase toggle stage, Q toggles on every rising edge of CK
* dynamic, it holds its state only while the ring runs, and a divider needs no reset
.subckt cal_delay_tog VDD VSS CK Q
XP1 u1 qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ input stage, 2-stack pull-up
XP2 a CK u1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ input stage, 2-stack pull-up
XN1 a qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ input stage
XP3 b CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge
XN2 b a u2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ evaluate, 2-stack
XN3 u2 CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ evaluate, 2-stack
XP4 qb b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ output stage
XN4 qb CK u3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ output stage, 2-stack
XN5 u3 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ output stage, 2-stack
XNQ Q qb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ next stage clock
XPQ Q qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ next stage clock
.ends cal_delay_tog

.subckt cal_delay VDD VSS LAUNCH COM C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 RINGP RINGF CAL1 CAL2 CAL_DIV
* paths, f tied at coarse 64 and fine 8
XP VDD VSS LAUNCH RINGP outn_p C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 cal_delay_path
XF VDD VSS LAUNCH RINGF outn_f VSS VSS VSS VDD VSS VSS VSS VSS VSS VSS VDD cal_delay_path

* common edge for the offset measurement
XCM VDD VSS LAUNCH commonn cal_delay_inv wn=2u wp=3u $ two mux inputs and the wire

* outputs, both held low in ring mode
XCI VDD VSS COM comb cal_delay_inv wn=0.3u wp=0.45u $ static
XSL VDD VSS COM RINGP RINGF sell cal_delay_nor3
XSC VDD VSS comb RINGP RINGF selc cal_delay_nor3
XM1 VDD VSS outn_p commonn sell selc CAL1 cal_delay_mux
XM2 VDD VSS outn_f commonn sell selc CAL2 cal_delay_mux

* divider, clocked by the running ring only
XRP VDD VSS outn_p RINGP ringp_n cal_delay_nand2 wn=1u wp=0.75u $ small load on the path output
XRF VDD VSS outn_f RINGF ringf_n cal_delay_nand2 wn=1u wp=0.75u $ same as XRP
XR VDD VSS ringp_n ringf_n ring cal_delay_nand2 wn=1u wp=0.75u $ divider clock from either ring
XD1 VDD VSS ring q1 cal_delay_tog
XD2 VDD VSS q1 q2 cal_delay_tog
XD3 VDD VSS q2 q3 cal_delay_tog
XD4 VDD VSS q3 q4 cal_delay_tog
XD5 VDD VSS q4 q5 cal_delay_tog
XB1 VDD VSS q5 divn cal_delay_inv wn=0.5u wp=0.75u $ buffer
XB2 VDD VSS divn CAL_DIV cal_delay_inv wn=1u wp=1.5u $ digital input and its wire

XW1 LAUNCH VSS cparasitic c=4f
XW2 commonn VSS cparasitic c=3f
XW3 sell VSS cparasitic c=2f
XW4 selc VSS cparasitic c=2f
XW5 ring VSS cparasitic c=1f
XW6 CAL1 VSS cparasitic c=2f
XW7 CAL2 VSS cparasitic c=2f
XW8 CAL_DIV VSS cparasitic c=2f
.ends cal_delay
