.subckt tda_out VDD VSS QA1 QA2 QB1 QB2 START STOP WINA WINB

* filters, one per latch output, so each node sees the same load
XFA1 QA1 QA2 FA1 VDD VSS tda_out_filter
XFA2 QA2 QA1 FA2 VDD VSS tda_out_filter
XFB1 QB1 QB2 FB1 VDD VSS tda_out_filter
XFB2 QB2 QB1 FB2 VDD VSS tda_out_filter

* either winner of latch b starts, either winner of latch a stops
* the in-range winners (fa2, fb1) both sit next to the output in the pmos stack, so the two paths match
XORB1 ORBN FB2 FB1 VDD VSS tda_out_nor
XORA1 ORAN FA1 FA2 VDD VSS tda_out_nor
XIB ORB ORBN VDD VSS tda_out_inv
XIA ORA ORAN VDD VSS tda_out_inv

* start and stop take the same nand and driver, start with its second input high
XGB STARTN ORB VDD VDD VSS tda_out_nand
XGA STOPN ORA ORADN VDD VSS tda_out_nand
XDB START STARTN VDD VSS tda_out_drv
XDA STOP STOPN VDD VSS tda_out_drv

* stop pulse width, about 200 ps, from an inverting delay of the stop edge
XD1 ORAD1 ORA VDD VSS tda_out_slowinv
XD2 ORAD2 ORAD1 VDD VSS tda_out_slowinv
XD3 ORADN ORAD2 VDD VSS tda_out_slowinv
XD1B ORBD1 ORB VDD VSS tda_out_slowinv

* winner flags, 1 when the latch decided for IN1; the idle filters get a matching dummy
XWA WINAN FA1 VDD VSS tda_out_inv
XWB WINBN FB1 VDD VSS tda_out_inv
XWDA WINADN FA2 VDD VSS tda_out_inv
XWDB WINBDN FB2 VDD VSS tda_out_inv
XWA2 WINA WINAN VDD VSS tda_out_inv
XWB2 WINB WINBN VDD VSS tda_out_inv

XW1 START VSS cparasitic c=2f $ estimated wire to the line
XW2 STOP VSS cparasitic c=2f $ estimated wire to the replica
.ends tda_out

* the pmos source hangs on the opposite output, so the filter stays low until the two outputs part by a threshold
.subckt tda_out_filter Q QOTHER F VDD VSS
XP F Q QOTHER VDD sg13_lv_pmos w=0.8u l=0.2u $ draws on the latch node, so 0.2 um to cut its length mismatch at the drive of 0.5 um
XN F Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the filter low while the outputs hover
.ends tda_out_filter

.subckt tda_out_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ unit inverter
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ unit inverter
.ends tda_out_inv

* long channel for a slow, repeatable pulse width
.subckt tda_out_slowinv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ long channel sets the pulse width
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ long channel sets the pulse width
.ends tda_out_slowinv

.subckt tda_out_nor Y A B VDD VSS
XP1 MID A VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ two-stack pull-up, about the inverter's drive
XP2 Y B MID VDD sg13_lv_pmos w=1.2u l=0.13u $ two-stack pull-up
XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ unit pull-down
XN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ unit pull-down
.ends tda_out_nor

.subckt tda_out_nand Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ drives the output driver
XP2 Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ same as xp1
XN1 Y A MID VSS sg13_lv_nmos w=0.8u l=0.13u $ two-stack, twice the unit
XN2 MID B VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ two-stack
.ends tda_out_nand

* drives the delay line input or the stop replica
.subckt tda_out_drv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the line entry and its wire
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pmos
.ends tda_out_drv
