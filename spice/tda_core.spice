.subckt tda_core VDD VSS A B SETA0 SETA1 SETA2 SETA3 SETA4 SETB0 SETB1 SETB2 SETB3 SETB4 QA1 QA2 QB1 QB2

* latch a, heavy load on qa1, so it ties with IN1 leading by toff
XNA1 QA1 A QA2 VDD VSS tda_core_nand
XNA2 QA2 B QA1 VDD VSS tda_core_nand
XCA1 QA1 VSS cap_cmim w=9.8u l=9.8u $ fixed heavy load, sets gain 3.4 at setting 0
XCA2 QA2 VSS cap_cmim w=1.15u l=1.15u $ least mim the area rule allows, matches the heavy side's plate parasitics
XBA1 QA1 VDD VSS SETA0 SETA1 SETA2 SETA3 SETA4 SETAN0 SETAN1 SETAN2 SETAN3 SETAN4 tda_core_bank_heavy
XBA2 QA2 VDD VSS SETA0 SETA1 SETA2 SETA3 SETA4 SETAN0 SETAN1 SETAN2 SETAN3 SETAN4 tda_core_bank_light

* latch b, mirror of latch a with the heavy load on qb2
XNB1 QB1 A QB2 VDD VSS tda_core_nand
XNB2 QB2 B QB1 VDD VSS tda_core_nand
XCB1 QB1 VSS cap_cmim w=1.15u l=1.15u $ mirror of xca2
XCB2 QB2 VSS cap_cmim w=9.8u l=9.8u $ mirror of xca1
XBB1 QB1 VDD VSS SETB0 SETB1 SETB2 SETB3 SETB4 SETBN0 SETBN1 SETBN2 SETBN3 SETBN4 tda_core_bank_light
XBB2 QB2 VDD VSS SETB0 SETB1 SETB2 SETB3 SETB4 SETBN0 SETBN1 SETBN2 SETBN3 SETBN4 tda_core_bank_heavy

* bank enables and their complements for the transmission gates
XIA0 SETAN0 SETA0 VDD VSS tda_core_inv
XIA1 SETAN1 SETA1 VDD VSS tda_core_inv
XIA2 SETAN2 SETA2 VDD VSS tda_core_inv
XIA3 SETAN3 SETA3 VDD VSS tda_core_inv
XIA4 SETAN4 SETA4 VDD VSS tda_core_inv
XIB0 SETBN0 SETB0 VDD VSS tda_core_inv
XIB1 SETBN1 SETB1 VDD VSS tda_core_inv
XIB2 SETBN2 SETB2 VDD VSS tda_core_inv
XIB3 SETBN3 SETB3 VDD VSS tda_core_inv
XIB4 SETBN4 SETB4 VDD VSS tda_core_inv
.ends tda_core

* the edge input sits at the bottom of the stack, so the regenerative device is next to the output
.subckt tda_core_nand Y EDGE CROSS VDD VSS
XP1 Y EDGE VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores the node between measurements
XP2 Y CROSS VDD VDD sg13_lv_pmos w=1u l=0.13u $ regenerative pull-up
XN1 Y CROSS MID VSS sg13_lv_nmos w=2u l=0.13u $ regenerative gm against up to 330 ff
XN2 MID EDGE VSS VSS sg13_lv_nmos w=2u l=0.13u $ same width, so the stack discharges evenly
.ends tda_core_nand

.subckt tda_core_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static enable inverter
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static enable inverter
.ends tda_core_inv

* load unit: mim cap to ground behind a transmission gate, so an open unit leaves only the gate's junctions on the node
* the bleeder holds an open plate at ground, so no node floats between measurements
.subckt tda_core_unit_light NODE VSS VDD EN ENN
XN NODE EN PLATE VSS sg13_lv_nmos w=0.3u l=0.13u $ 3 kohm with the pmos, under 20 ps with a unit
XP NODE ENN PLATE VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos for a flat on-resistance
XC PLATE VSS cap_cmim w=1.92u l=1.92u $ 5.8 ff, sets gain 41 at setting 62
XB PLATE ENN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ least device; parks an open plate at ground
.ends tda_core_unit_light

.subckt tda_core_unit_heavy NODE VSS VDD EN ENN
XN NODE EN PLATE VSS sg13_lv_nmos w=0.3u l=0.13u $ 3 kohm with the pmos, under 20 ps with a unit
XP NODE ENN PLATE VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos for a flat on-resistance
XC PLATE VSS cap_cmim w=1.15u l=1.15u $ least mim the area rule allows, 2.2 ff
XB PLATE ENN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ least device; parks an open plate at ground
.ends tda_core_unit_heavy

* binary banks built from repeated units, bit k holding 2^k of them
.subckt tda_core_bank_light NODE VDD VSS EN0 EN1 EN2 EN3 EN4 ENN0 ENN1 ENN2 ENN3 ENN4
XU0 NODE VSS VDD EN0 ENN0 tda_core_unit_light
XU1 NODE VSS VDD EN1 ENN1 tda_core_light2
XU2 NODE VSS VDD EN2 ENN2 tda_core_light4
XU3 NODE VSS VDD EN3 ENN3 tda_core_light8
XU4A NODE VSS VDD EN4 ENN4 tda_core_light8
XU4B NODE VSS VDD EN4 ENN4 tda_core_light8
.ends tda_core_bank_light

.subckt tda_core_light2 NODE VSS VDD EN ENN
XU1 NODE VSS VDD EN ENN tda_core_unit_light
XU2 NODE VSS VDD EN ENN tda_core_unit_light
.ends tda_core_light2

.subckt tda_core_light4 NODE VSS VDD EN ENN
XU1 NODE VSS VDD EN ENN tda_core_light2
XU2 NODE VSS VDD EN ENN tda_core_light2
.ends tda_core_light4

.subckt tda_core_light8 NODE VSS VDD EN ENN
XU1 NODE VSS VDD EN ENN tda_core_light4
XU2 NODE VSS VDD EN ENN tda_core_light4
.ends tda_core_light8

.subckt tda_core_bank_heavy NODE VDD VSS EN0 EN1 EN2 EN3 EN4 ENN0 ENN1 ENN2 ENN3 ENN4
XU0 NODE VSS VDD EN0 ENN0 tda_core_unit_heavy
XU1 NODE VSS VDD EN1 ENN1 tda_core_heavy2
XU2 NODE VSS VDD EN2 ENN2 tda_core_heavy4
XU3 NODE VSS VDD EN3 ENN3 tda_core_heavy8
XU4A NODE VSS VDD EN4 ENN4 tda_core_heavy8
XU4B NODE VSS VDD EN4 ENN4 tda_core_heavy8
.ends tda_core_bank_heavy

.subckt tda_core_heavy2 NODE VSS VDD EN ENN
XU1 NODE VSS VDD EN ENN tda_core_unit_heavy
XU2 NODE VSS VDD EN ENN tda_core_unit_heavy
.ends tda_core_heavy2

.subckt tda_core_heavy4 NODE VSS VDD EN ENN
XU1 NODE VSS VDD EN ENN tda_core_heavy2
XU2 NODE VSS VDD EN ENN tda_core_heavy2
.ends tda_core_heavy4

.subckt tda_core_heavy8 NODE VSS VDD EN ENN
XU1 NODE VSS VDD EN ENN tda_core_heavy4
XU2 NODE VSS VDD EN ENN tda_core_heavy4
.ends tda_core_heavy8
