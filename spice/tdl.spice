.subckt tdl_inv VDD VSS A Y wn=0.5u wp=0.8u ng=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} $ width from the instance
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} $ width from the instance
.ends tdl_inv

.subckt tdl_nand2 VDD VSS A B Y
XNA Y A mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2-stack, twice the inverter n
XNB mid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2-stack, twice the inverter n
XPA Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ single device pull-up
XPB Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ single device pull-up
.ends tdl_nand2

* line entry, Y = !(A | B | C)
.subckt tdl_nor3 VDD VSS A B C Y
XNA Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ pulls the closing gate input low fast
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static mode input
XNC Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static mode input
XPB x1 B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 3-stack, used on the line reset edge only
XPC x2 C x1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 3-stack
XPA Y A x2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 3-stack, next to the output
.ends tdl_nor3

.subckt tdl_nor2 VDD VSS A B Y
XNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ latch feedback, fast enough for a 150 ps stop
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as XNA
XPB x B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2-stack
XPA Y A x VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2-stack
.ends tdl_nor2

* closing gate, L = !(R8 & T8 | R16 & T16 | SB)
* the pull-up is folded into two mirrored branches so that T8 and T16 see the
* same stack position, because the tap delay is taken from the period difference
.subckt tdl_close VDD VSS SB R8 T8 R16 T16 L
XNS L SB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ start path, line reset edge
XNR8 L R8 a8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static enable, 2-stack
XNT8 a8 T8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, tap 8 load near one flop input
XNR16 L R16 a16 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static enable, 2-stack
XNT16 a16 T16 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, same as tap 8
XPS L SB u VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ start path, in series with the enables
XPR8A ya R8 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 $ static enable, wide for the start edge
XPT8A ya T8 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ ring return, small input load
XPR16A u R16 ya VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 $ static enable
XPT16A u T16 ya VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ ring return
XPR16B yb R16 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 $ mirrored branch
XPT16B yb T16 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ mirrored branch
XPR8B u R8 yb VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 $ mirrored branch
XPT8B u T8 yb VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ mirrored branch
.ends tdl_close

* same gate input as a flop d pin
.subckt tdl_dload VDD VSS D
XN x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ copy of the flop input inverter
XP x D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ copy of the flop input inverter
XW x VSS cparasitic c=2f
.ends tdl_dload

* same gate input as a flop clock pin
.subckt tdl_ckload VDD VSS CK
XN x CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ copy of the flop clock inverter
XP x CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ copy of the flop clock inverter
XW x VSS cparasitic c=3f
.ends tdl_ckload

* one stage, an inverter pair; both outputs drive one flop input each
.subckt tdl_tap VDD VSS IN MID OUT
XA VDD VSS IN MID tdl_inv wn=2u wp=3u ng=2 $ half-stage tap of 45 ps or less at the slow corners
XB VDD VSS MID OUT tdl_inv wn=2u wp=3u ng=2 $ same as XA, so rising and falling taps match
XWM MID VSS cparasitic c=1.5f
XWO OUT VSS cparasitic c=1.5f
.ends tdl_tap

* static master-slave flip-flop, rising edge, pass gate master
.subckt tdl_dff VDD VSS CLK D Q
XNI di D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small d load on the tap
XPI di D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small d load on the tap
XNC1 ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock pin load
XPC1 ckb CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ clock pin load
XNC2 ck ckb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives four gates
XPC2 ck ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives four gates

XNT1 di ckb m VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ master pass gate
XPT1 di ck m VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ master pass gate
XNM mb m VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ master inverter
XPM mb m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ master inverter
XNMF mf mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper
XPMF mf mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak keeper
XNT2 mf ck m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper gate
XPT2 mf ckb m VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper gate

* clocked inverter slave, so that the old slave state cannot pull the
* master node while it resolves a late d edge
XPC3 x1 m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 2-stack slave input
XPC4 s ckb x1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 2-stack slave clock
XNC4 s ck x2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2-stack slave clock
XNC3 x2 m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2-stack slave input
XNS sb s VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ slave inverter
XPS sb s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ slave inverter
XNSF sf sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper
XPSF sf sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ weak keeper
XNT4 sf ckb s VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper gate
XPT4 sf ck s VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper gate

XNO Q sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives a 5 ff digital input
XPO Q sb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives a 5 ff digital input
.ends tdl_dff

* the same flip-flop with an inverted output, for the taps that fall on a start edge
.subckt tdl_dffn VDD VSS CLK D QN
XF VDD VSS CLK D q tdl_dff
XNO QN q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives a 5 ff digital input
XPO QN q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives a 5 ff digital input
.ends tdl_dffn

* prescaler stage, divide by two
.subckt tdl_tff VDD VSS CLK Q
XF VDD VSS CLK d Q tdl_dff
XI VDD VSS Q d tdl_inv wn=0.3u wp=0.5u $ feedback only
.ends tdl_tff

.subckt tdl VDD VSS START STOP RING8 RING16 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 DONE RING_DIV

* start entry and closing gate
XSE VDD VSS START RING8 RING16 sb tdl_nor3
XSH VDD VSS sb VSS sbx tdl_nor2 $ copy of the stop latch feedback load
XCL VDD VSS sb RING8 t8 RING16 t16 line tdl_close
XWL line VSS cparasitic c=1.5f
* return wires, equal for both ring lengths
XW8 t8 VSS cparasitic c=2f
XW16 t16 VSS cparasitic c=2f
XPB VDD VSS line pb tdl_inv wn=0.3u wp=0.5u $ small load on the line input

* exact copy of the first two clock tree stages, so that zero time falls half a tap
* past stage 8 through the last two tree stages less the flop setup
XS1 VDD VSS line s1 tdl_inv wn=2u wp=3u ng=2 $ same as k1
XWS1 s1 VSS cparasitic c=1f
XS2 VDD VSS s1 t0 tdl_inv wn=3u wp=4.5u ng=2 $ same as k2
XWS2 t0 VSS cparasitic c=10f
XS3A VDD VSS t0 s3a tdl_inv wn=2u wp=3u ng=2 $ with stage 1, loads t0 as the five branches load k2
XS3B VDD VSS t0 s3b tdl_inv wn=2u wp=3u ng=2 $ branch input copy
XS3C VDD VSS t0 s3c tdl_inv wn=2u wp=3u ng=2 $ branch input copy
XS3D VDD VSS t0 s3d tdl_inv wn=2u wp=3u ng=2 $ branch input copy
XWS3A s3a VSS cparasitic c=8f
XWS3B s3b VSS cparasitic c=8f
XWS3C s3c VSS cparasitic c=8f
XWS3D s3d VSS cparasitic c=8f

* line, stage boundaries t0 to t16 and half-stage nodes h1 to h16
XT1 VDD VSS t0 h1 t1 tdl_tap
XT2 VDD VSS t1 h2 t2 tdl_tap
XT3 VDD VSS t2 h3 t3 tdl_tap
XT4 VDD VSS t3 h4 t4 tdl_tap
XT5 VDD VSS t4 h5 t5 tdl_tap
XT6 VDD VSS t5 h6 t6 tdl_tap
XT7 VDD VSS t6 h7 t7 tdl_tap
XT8 VDD VSS t7 h8 t8 tdl_tap
XT9 VDD VSS t8 h9 t9 tdl_tap
XT10 VDD VSS t9 h10 t10 tdl_tap
XT11 VDD VSS t10 h11 t11 tdl_tap
XT12 VDD VSS t11 h12 t12 tdl_tap
XT13 VDD VSS t12 h13 t13 tdl_tap
XT14 VDD VSS t13 h14 t14 tdl_tap
XT15 VDD VSS t14 h15 t15 tdl_tap
XT16 VDD VSS t15 h16 t16 tdl_tap
XT17 VDD VSS t16 h17 tdl_inv wn=2u wp=3u ng=2 $ next stage input, so t16 is loaded as t8
XD17 VDD VSS h17 tdl_dload
XWT17 h17 VSS cparasitic c=1.5f

* stop entry and replica line, loaded as the start side
* the entry gate is one half of a set-reset latch, so the replica line and the
* flop clocks stay high from the stop edge until start falls; a short stop pulse
* would otherwise shrink away in the tree at the slow corner
XPE VDD VSS STOP hold VSS rsb tdl_nor3
XPH VDD VSS rsb rst hold tdl_nor2
XRS1 VDD VSS ls rs1 tdl_inv wn=0.3u wp=0.5u $ reset pulse width
XRS2 VDD VSS rs1 rs2 tdl_inv wn=0.3u wp=0.5u $ reset pulse width
XRS3 VDD VSS rs2 rs3 tdl_inv wn=0.3u wp=0.5u $ reset pulse width
XWRS1 rs1 VSS cparasitic c=2f
XWRS2 rs2 VSS cparasitic c=2f
XRST VDD VSS ls rs3 rst tdl_nor2
XRC VDD VSS rsb VSS VSS VSS VSS rline tdl_close
XWRL rline VSS cparasitic c=1.5f
XRPB VDD VSS rline rpb tdl_inv wn=0.3u wp=0.5u $ copy of the prescaler buffer
XWRPB rpb VSS cparasitic c=3f
XR1 VDD VSS rline rh1 r1 tdl_tap
XR2 VDD VSS r1 rh2 r2 tdl_tap
XR3 VDD VSS r2 rh3 r3 tdl_tap
XR4 VDD VSS r3 rh4 r4 tdl_tap
XR5 VDD VSS r4 rh5 r5 tdl_tap
XR6 VDD VSS r5 rh6 r6 tdl_tap
XR7 VDD VSS r6 rh7 r7 tdl_tap
XR8 VDD VSS r7 rh8 r8 tdl_tap
XRDH1 VDD VSS rh1 tdl_dload
XRDT1 VDD VSS r1 tdl_dload
XRDH2 VDD VSS rh2 tdl_dload
XRDT2 VDD VSS r2 tdl_dload
XRDH3 VDD VSS rh3 tdl_dload
XRDT3 VDD VSS r3 tdl_dload
XRDH4 VDD VSS rh4 tdl_dload
XRDT4 VDD VSS r4 tdl_dload
XRDH5 VDD VSS rh5 tdl_dload
XRDT5 VDD VSS r5 tdl_dload
XRDH6 VDD VSS rh6 tdl_dload
XRDT6 VDD VSS r6 tdl_dload
XRDH7 VDD VSS rh7 tdl_dload
XRDT7 VDD VSS r7 tdl_dload
XRDH8 VDD VSS rh8 tdl_dload
XRDT8 VDD VSS r8 tdl_dload
XRX8 VDD VSS VSS VSS r8 VSS VSS rx8 tdl_close $ closing gate input on tap 8
XWR8 r8 VSS cparasitic c=2f

* clock tree, four branches of eight flops and one for done
XK1 VDD VSS r8 k1 tdl_inv wn=2u wp=3u ng=2 $ stage inverter, so r8 is loaded as t8
XWK1 k1 VSS cparasitic c=1f
XK2 VDD VSS k1 k2 tdl_inv wn=3u wp=4.5u ng=2 $ five branch inputs and the trunk wire
XWK2 k2 VSS cparasitic c=10f
XK3A VDD VSS k2 k3a tdl_inv wn=2u wp=3u ng=2 $ branch input, same as a stage inverter
XK3B VDD VSS k2 k3b tdl_inv wn=2u wp=3u ng=2
XK3C VDD VSS k2 k3c tdl_inv wn=2u wp=3u ng=2
XK3D VDD VSS k2 k3d tdl_inv wn=2u wp=3u ng=2
XK3E VDD VSS k2 k3e tdl_inv wn=2u wp=3u ng=2
XWK3A k3a VSS cparasitic c=1f
XWK3B k3b VSS cparasitic c=1f
XWK3C k3c VSS cparasitic c=1f
XWK3D k3d VSS cparasitic c=1f
XWK3E k3e VSS cparasitic c=1f
XK4A VDD VSS k3a cka tdl_inv wn=3u wp=4.5u ng=2 $ eight flop clocks and the branch wire
XK4B VDD VSS k3b ckb tdl_inv wn=3u wp=4.5u ng=2
XK4C VDD VSS k3c ckc tdl_inv wn=3u wp=4.5u ng=2
XK4D VDD VSS k3d ckd tdl_inv wn=3u wp=4.5u ng=2
XK4E VDD VSS k3e cke tdl_inv wn=1u wp=1.5u $ done branch, three clock loads
XWCKA cka VSS cparasitic c=8f
XWCKB ckb VSS cparasitic c=8f
XWCKC ckc VSS cparasitic c=8f
XWCKD ckd VSS cparasitic c=8f
XWCKE cke VSS cparasitic c=3f

* sampling flops, the even ones on the falling half-stage nodes
XF0 VDD VSS cka h1 Q0 tdl_dffn
XF1 VDD VSS cka t1 Q1 tdl_dff
XF2 VDD VSS cka h2 Q2 tdl_dffn
XF3 VDD VSS cka t2 Q3 tdl_dff
XF4 VDD VSS cka h3 Q4 tdl_dffn
XF5 VDD VSS cka t3 Q5 tdl_dff
XF6 VDD VSS cka h4 Q6 tdl_dffn
XF7 VDD VSS cka t4 Q7 tdl_dff
XF8 VDD VSS ckb h5 Q8 tdl_dffn
XF9 VDD VSS ckb t5 Q9 tdl_dff
XF10 VDD VSS ckb h6 Q10 tdl_dffn
XF11 VDD VSS ckb t6 Q11 tdl_dff
XF12 VDD VSS ckb h7 Q12 tdl_dffn
XF13 VDD VSS ckb t7 Q13 tdl_dff
XF14 VDD VSS ckb h8 Q14 tdl_dffn
XF15 VDD VSS ckb t8 Q15 tdl_dff
XF16 VDD VSS ckc h9 Q16 tdl_dffn
XF17 VDD VSS ckc t9 Q17 tdl_dff
XF18 VDD VSS ckc h10 Q18 tdl_dffn
XF19 VDD VSS ckc t10 Q19 tdl_dff
XF20 VDD VSS ckc h11 Q20 tdl_dffn
XF21 VDD VSS ckc t11 Q21 tdl_dff
XF22 VDD VSS ckc h12 Q22 tdl_dffn
XF23 VDD VSS ckc t12 Q23 tdl_dff
XF24 VDD VSS ckd h13 Q24 tdl_dffn
XF25 VDD VSS ckd t13 Q25 tdl_dff
XF26 VDD VSS ckd h14 Q26 tdl_dffn
XF27 VDD VSS ckd t14 Q27 tdl_dff
XF28 VDD VSS ckd h15 Q28 tdl_dffn
XF29 VDD VSS ckd t15 Q29 tdl_dff
XF30 VDD VSS ckd h16 Q30 tdl_dffn
XF31 VDD VSS ckd t16 Q31 tdl_dff

* done, latched from the flop clock while the line input is high, then delayed
* past the clock-to-q of the flops
XCE1 VDD VSS cke tdl_ckload
XCE2 VDD VSS cke tdl_ckload
XCE3 VDD VSS cke tdl_ckload
XLS VDD VSS pb ls tdl_inv wn=0.3u wp=0.5u $ minimum
XDS VDD VSS cke ls setn tdl_nand2
XDQ VDD VSS setn qn doneq tdl_nand2
XDR VDD VSS ls doneq qn tdl_nand2
XDL1 VDD VSS qn dl1 tdl_inv wn=0.3u wp=0.5u $ delay chain
XDL2 VDD VSS dl1 dl2 tdl_inv wn=0.3u wp=0.5u $ delay chain
XDL3 VDD VSS dl2 dl3 tdl_inv wn=0.3u wp=0.5u $ delay chain
XDL4 VDD VSS dl3 dl4 tdl_inv wn=0.3u wp=0.5u $ delay chain
XWDL1 dl1 VSS cparasitic c=2f
XWDL2 dl2 VSS cparasitic c=2f
XWDL3 dl3 VSS cparasitic c=2f
XWDL4 dl4 VSS cparasitic c=2f
XDO VDD VSS dl4 DONE tdl_inv wn=0.6u wp=1u $ drives a 5 ff digital input

* prescaler, divide by 32
XP1 VDD VSS pb p1 tdl_tff
XP2 VDD VSS p1 p2 tdl_tff
XP3 VDD VSS p2 p3 tdl_tff
XP4 VDD VSS p3 p4 tdl_tff
XP5 VDD VSS p4 RING_DIV tdl_tff

.ends tdl
