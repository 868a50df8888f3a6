cal_delay development bench: path delay, code steps, common mode and ring mode

VDD vdd 0 {vdd}

* ring p at mid code from 0.3 ns, at coarse 0 from 12 ns, ring f from 15.9 ns to 20.3 ns
* launch pulses every 1.4 ns from 21.8 ns, 0.45 ns wide, through a kit inverter
* an unmeasured pulse at 21 ns first sets the floating stack nodes of the gates, which
* shift the first edge after a mode change by one or two ps
* the codes change 0.35 ns ahead of each pulse:
* 21.8 ns mid code, 23.2 ns coarse 0, 24.6 ns coarse 127, 26 ns coarse 63,
* 27.4 ns coarse 65, 28.8 ns fine 0, 30.2 ns fine 15, 31.6 ns common mode
VLN launchn 0 PWL(0 {vdd} 21n {vdd} 21.018n 0 21.25n 0 21.268n {vdd} 21.8n {vdd}
+ 21.818n 0 22.25n 0 22.268n {vdd} 23.2n {vdd} 23.218n 0 23.65n 0 23.668n {vdd}
+ 24.6n {vdd} 24.618n 0 25.05n 0 25.068n {vdd} 26n {vdd} 26.018n 0 26.45n 0
+ 26.468n {vdd} 27.4n {vdd} 27.418n 0 27.85n 0 27.868n {vdd} 28.8n {vdd} 28.818n 0
+ 29.25n 0 29.268n {vdd} 30.2n {vdd} 30.218n 0 30.65n 0 30.668n {vdd} 31.6n {vdd}
+ 31.618n 0 32.05n 0 32.068n {vdd})
XNL launch launchn 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XPL launch launchn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* codes and modes through 1 kohm, 50 ps edges
VS0 s0 0 PWL(0 0 29.85n 0 29.9n {vdd} 31.25n {vdd} 31.3n 0)
VS1 s1 0 PWL(0 0 29.85n 0 29.9n {vdd} 31.25n {vdd} 31.3n 0)
VS2 s2 0 PWL(0 0 29.85n 0 29.9n {vdd} 31.25n {vdd} 31.3n 0)
VS3 s3 0 PWL(0 {vdd} 28.45n {vdd} 28.5n 0 29.85n 0 29.9n {vdd})
VS4 s4 0 PWL(0 0 24.25n 0 24.3n {vdd} 28.45n {vdd} 28.5n 0)
VS5 s5 0 PWL(0 0 24.25n 0 24.3n {vdd} 27.05n {vdd} 27.1n 0)
VS6 s6 0 PWL(0 0 24.25n 0 24.3n {vdd} 27.05n {vdd} 27.1n 0)
VS7 s7 0 PWL(0 0 24.25n 0 24.3n {vdd} 27.05n {vdd} 27.1n 0)
VS8 s8 0 PWL(0 0 24.25n 0 24.3n {vdd} 27.05n {vdd} 27.1n 0)
VS9 s9 0 PWL(0 0 24.25n 0 24.3n {vdd} 27.05n {vdd} 27.1n 0)
VS10 s10 0 PWL(0 {vdd} 12n {vdd} 12.05n 0 15.6n 0 15.65n {vdd} 22.85n {vdd} 22.9n 0
+ 24.25n 0 24.3n {vdd} 25.65n {vdd} 25.7n 0 27.05n 0 27.1n {vdd})
VSCOM scom 0 PWL(0 0 31.25n 0 31.3n {vdd})
VSRP sringp 0 PWL(0 0 0.3n 0 0.35n {vdd} 15.6n {vdd} 15.65n 0)
VSRF sringf 0 PWL(0 0 15.9n 0 15.95n {vdd} 20.3n {vdd} 20.35n 0)
R0 s0 c0 1k
R1 s1 c1 1k
R2 s2 c2 1k
R3 s3 c3 1k
R4 s4 c4 1k
R5 s5 c5 1k
R6 s6 c6 1k
R7 s7 c7 1k
R8 s8 c8 1k
R9 s9 c9 1k
R10 s10 c10 1k
RCOM scom com 1k
RRP sringp ringp 1k
RRF sringf ringf 1k

XDUT vdd 0 launch com c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 ringp ringf cal1 cal2 cal_div cal_delay

* next block mux inputs and the digital input
CL1 cal1 0 3f
CL2 cal2 0 3f
XNM1 m1 cal1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPM1 m1 cal1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XNM2 m2 cal2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPM2 m2 cal2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
CLD cal_div 0 5f
XND md cal_div 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD md cal_div vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1

* the divider has no reset and its dynamic nodes lose their state by leakage within a
* few ns of a stopped clock, so the ring runs first, right after this start state:
* CAL_DIV steps on the first ring edge after the enable edge and again 16 edges later
.ic v(xdut.xd1.qb)={vdd} v(xdut.xd2.qb)={vdd} v(xdut.xd3.qb)={vdd}
.ic v(xdut.xd4.qb)={vdd} v(xdut.xd5.qb)={vdd}

.save v(launch) v(cal1) v(cal2) v(cal_div) v(ringp) v(ringf) v(xdut.ring) v(xdut.outn_p)
.tran 2p 32.6n

* ring mode, p at mid code, then at coarse 0, then f
* div_ratio reads about 0.3 high, the difference of the divider delays to a rising and
* a falling CAL_DIV
* ring_ratio is the ring step per edge over the launch step, from coarse 0 to 64
* a path output can pulse high for one path delay after its ring stops, so the check of
* the held outputs leaves the mode changes out
.meas tran tenable when v(ringp)={vdd/2} rise=1
.meas tran tfirst when v(xdut.outn_p)={0.1*vdd} fall=1 td=0.3n
.meas tran tring trig v(xdut.ring) val={vdd/2} rise=3 td=0.3n targ v(xdut.ring) val={vdd/2} rise=13 td=0.3n
.meas tran tclk16 trig v(xdut.ring) val={vdd/2} rise=2 td=0.3n targ v(xdut.ring) val={vdd/2} rise=18 td=0.3n
.meas tran tdiv1 when v(cal_div)={vdd/2} cross=1 td=0.3n
.meas tran tdiv2 when v(cal_div)={vdd/2} cross=2 td=0.3n
.meas tran tring0 trig v(xdut.ring) val={vdd/2} rise=2 td=12n targ v(xdut.ring) val={vdd/2} rise=6 td=12n
.meas tran tringf trig v(xdut.ring) val={vdd/2} rise=3 td=15.9n targ v(xdut.ring) val={vdd/2} rise=7 td=15.9n
.meas tran cal1_ringp max v(cal1) from=1n to=15.5n
.meas tran cal2_ringp max v(cal2) from=1n to=15.5n
.meas tran cal1_ringf max v(cal1) from=16.6n to=20.2n
.meas tran cal2_ringf max v(cal2) from=16.6n to=20.2n

* launch mode, rising edges, skews are t(CAL1) - t(CAL2)
.meas tran tpathp trig v(launch) val={vdd/2} rise=1 td=21.7n targ v(cal1) val={vdd/2} rise=1 td=21.7n
.meas tran tpathf trig v(launch) val={vdd/2} rise=1 td=21.7n targ v(cal2) val={vdd/2} rise=1 td=21.7n
.meas tran tmid trig v(cal2) val={vdd/2} rise=1 td=21.7n targ v(cal1) val={vdd/2} rise=1 td=21.7n
.meas tran tlo trig v(cal2) val={vdd/2} rise=1 td=23.1n targ v(cal1) val={vdd/2} rise=1 td=23.1n
.meas tran thi trig v(cal2) val={vdd/2} rise=1 td=24.5n targ v(cal1) val={vdd/2} rise=1 td=24.5n
.meas tran t63 trig v(cal2) val={vdd/2} rise=1 td=25.9n targ v(cal1) val={vdd/2} rise=1 td=25.9n
.meas tran t65 trig v(cal2) val={vdd/2} rise=1 td=27.3n targ v(cal1) val={vdd/2} rise=1 td=27.3n
.meas tran tf0 trig v(cal2) val={vdd/2} rise=1 td=28.7n targ v(cal1) val={vdd/2} rise=1 td=28.7n
.meas tran tf15 trig v(cal2) val={vdd/2} rise=1 td=30.1n targ v(cal1) val={vdd/2} rise=1 td=30.1n
.meas tran tcom trig v(cal2) val={vdd/2} rise=1 td=31.5n targ v(cal1) val={vdd/2} rise=1 td=31.5n

* falling edges
.meas tran tlof trig v(cal2) val={vdd/2} fall=1 td=23.55n targ v(cal1) val={vdd/2} fall=1 td=23.55n
.meas tran thif trig v(cal2) val={vdd/2} fall=1 td=24.95n targ v(cal1) val={vdd/2} fall=1 td=24.95n

.meas tran pathp_ps param='tpathp*1e12'
.meas tran pathf_ps param='tpathf*1e12'
.meas tran skew_mid_ps param='tmid*1e12'
.meas tran skew_lo_ps param='tlo*1e12'
.meas tran skew_hi_ps param='thi*1e12'
.meas tran coarse_lsb_ps param='(thi-tlo)/127*1e12'
.meas tran coarse_lsb_fall_ps param='(thif-tlof)/127*1e12'
.meas tran step_64_ps param='(tmid-t63)*1e12'
.meas tran step_65_ps param='(t65-tmid)*1e12'
.meas tran fine_lsb_ps param='(tf15-tf0)/15*1e12'
.meas tran skew_com_ps param='tcom*1e12'
.meas tran ring_period_ps param='tring/10*1e12'
.meas tran ring_period_f_ps param='tringf/4*1e12'
.meas tran start_ns param='(tfirst-tenable)*1e9'
.meas tran div_ratio param='32*(tdiv2-tdiv1)/tclk16'
.meas tran ring_ratio param='(tring/10-tring0/4)/2/(tmid-tlo)'
.meas tran cal_ring_max_v param='max(max(cal1_ringp,cal2_ringp),max(cal1_ringf,cal2_ringf))'

.end
