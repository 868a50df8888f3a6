* amplifier fixture shared by tda_gain, tda_lin4 and tda_offset; the deck sets setting and tin
.param codea={floor(setting/2)} codeb={setting-floor(setting/2)}
VDDA vdda 0 {vdd}

* edges through 50 ohm, 15 ps ramps, tin > 0 means IN1 first
VS1 src1 0 PWL(0 0 1n 0 1.015n {vdd})
VS2 src2 0 PWL(0 0 {1n+tin} 0 {1.015n+tin} {vdd})
RS1 src1 in1 50
RS2 src2 in2 50

* arm through 50 ohm while both inputs are still low
VARM srcarm 0 PWL(0 0 0.5n 0 0.52n {vdd})
RARM srcarm arm 50

* load setting on the bank lines
VA0 seta0 0 {vdd*(codea-2*floor(codea/2))}
VA1 seta1 0 {vdd*(floor(codea/2)-2*floor(codea/4))}
VA2 seta2 0 {vdd*(floor(codea/4)-2*floor(codea/8))}
VA3 seta3 0 {vdd*(floor(codea/8)-2*floor(codea/16))}
VA4 seta4 0 {vdd*floor(codea/16)}
VB0 setb0 0 {vdd*(codeb-2*floor(codeb/2))}
VB1 setb1 0 {vdd*(floor(codeb/2)-2*floor(codeb/4))}
VB2 setb2 0 {vdd*(floor(codeb/4)-2*floor(codeb/8))}
VB3 setb3 0 {vdd*(floor(codeb/8)-2*floor(codeb/16))}
VB4 setb4 0 {vdd*floor(codeb/16)}

XBUF vdda 0 in1 in2 0 0 0 arm a b lanta_inbuf
XCORE vdda 0 a b seta0 seta1 seta2 seta3 seta4 setb0 setb1 setb2 setb3 setb4 qa1 qa2 qb1 qb2 tda_core
XOUT vdda 0 qa1 qa2 qb1 qb2 start stop wina winb tda_out
* next stage stand-in
XL1 ls1 start vdda 0 tda_out_drv
XL2 ls2 stop vdda 0 tda_out_drv
CLW wina 0 3f
CLB winb 0 3f

.save v(in1) v(in2) v(start) v(stop) v(wina) v(winb) v(vdda)
