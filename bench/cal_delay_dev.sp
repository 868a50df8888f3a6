cal_delay development bench: path delay, code steps, common mode and ring mode

VDD vdd 0 {vdd}

* launch pulses every 1.4 ns from 1 ns, 0.45 ns wide, through a kit inverter
* an unmeasured pulse at 0.3 ns first sets the floating stack nodes of the gates, which
* the operating point leaves at leakage levels and which shift the first edge by a few ps
* the codes change 0.35 ns ahead of each pulse:
* 1 ns mid code, 2.4 ns coarse 0, 3.8 ns coarse 127, 5.2 ns coarse 63, 6.6 ns coarse 65,
* 8 ns fine 0, 9.4 ns fine 15, 10.8 ns common mode
* ring p at mid code from 11.8 ns, at coarse 0 from 33 ns, ring f from 36.3 ns
VLN launchn 0 PWL(0 {vdd} 0.3n {vdd} 0.318n 0 0.55n 0 0.568n {vdd}
+ 1n {vdd} 1.018n 0 1.45n 0 1.468n {vdd} 2.4n {vdd} 2.418n 0 2.85n 0 2.868n {vdd}
+ 3.8n {vdd} 3.818n 0 4.25n 0 4.268n {vdd} 5.2n {vdd} 5.218n 0 5.65n 0 5.668n {vdd}
+ 6.6n {vdd} 6.618n 0 7.05n 0 7.068n {vdd} 8n {vdd} 8.018n 0 8.45n 0 8.468n {vdd}
+ 9.4n {vdd} 9.418n 0 9.85n 0 9.868n {vdd} 10.8n {vdd} 10.818n 0 11.25n 0 11.268n {vdd})
XNL launch launchn 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XPL launch launchn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* codes and modes through 1 kohm, 50 ps edges
VS0 s0 0 PWL(0 0 9.05n 0 9.1n {vdd} 10.45n {vdd} 10.5n 0)
VS1 s1 0 PWL(0 0 9.05n 0 9.1n {vdd} 10.45n {vdd} 10.5n 0)
VS2 s2 0 PWL(0 0 9.05n 0 9.1n {vdd} 10.45n {vdd} 10.5n 0)
VS3 s3 0 PWL(0 {vdd} 7.65n {vdd} 7.7n 0 9.05n 0 9.1n {vdd})
VS4 s4 0 PWL(0 0 3.45n 0 3.5n {vdd} 7.65n {vdd} 7.7n 0)
VS5 s5 0 PWL(0 0 3.45n 0 3.5n {vdd} 6.25n {vdd} 6.3n 0)
VS6 s6 0 PWL(0 0 3.45n 0 3.5n {vdd} 6.25n {vdd} 6.3n 0)
VS7 s7 0 PWL(0 0 3.45n 0 3.5n {vdd} 6.25n {vdd} 6.3n 0)
VS8 s8 0 PWL(0 0 3.45n 0 3.5n {vdd} 6.25n {vdd} 6.3n 0)
VS9 s9 0 PWL(0 0 3.45n 0 3.5n {vdd} 6.25n {vdd} 6.3n 0)
VS10 s10 0 PWL(0 {vdd} 2.05n {vdd} 2.1n 0 3.45n 0 3.5n {vdd} 4.85n {vdd} 4.9n 0 6.25n 0 6.3n {vdd}
+ 33n {vdd} 33.05n 0)
VSCOM scom 0 PWL(0 0 10.45n 0 10.5n {vdd} 11.5n {vdd} 11.55n 0)
VSRP sringp 0 PWL(0 0 11.8n 0 11.85n {vdd} 36n {vdd} 36.05n 0)
VSRF sringf 0 PWL(0 0 36.3n 0 36.35n {vdd})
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

* the dynamic divider nodes float while the ring is stopped; set them for the operating
* point only, since leakage sets the divider state before the ring starts
.ic v(xdut.xd1.qb)={vdd} v(xdut.xd2.qb)={vdd} v(xdut.xd3.qb)={vdd}
.ic v(xdut.xd4.qb)={vdd} v(xdut.xd5.qb)={vdd}

.save v(launch) v(cal1) v(cal2) v(cal_div) v(ringp) v(ringf) v(xdut.ring) v(xdut.outn_p)
.tran 2p 41n

* launch mode, rising edges, skews are t(CAL1) - t(CAL2)
.meas tran tpathp trig v(launch) val={vdd/2} rise=1 td=0.9n targ v(cal1) val={vdd/2} rise=1 td=0.9n
.meas tran tpathf trig v(launch) val={vdd/2} rise=1 td=0.9n targ v(cal2) val={vdd/2} rise=1 td=0.9n
.meas tran tmid trig v(cal2) val={vdd/2} rise=1 td=0.9n targ v(cal1) val={vdd/2} rise=1 td=0.9n
.meas tran tlo trig v(cal2) val={vdd/2} rise=1 td=2.3n targ v(cal1) val={vdd/2} rise=1 td=2.3n
.meas tran thi trig v(cal2) val={vdd/2} rise=1 td=3.7n targ v(cal1) val={vdd/2} rise=1 td=3.7n
.meas tran t63 trig v(cal2) val={vdd/2} rise=1 td=5.1n targ v(cal1) val={vdd/2} rise=1 td=5.1n
.meas tran t65 trig v(cal2) val={vdd/2} rise=1 td=6.5n targ v(cal1) val={vdd/2} rise=1 td=6.5n
.meas tran tf0 trig v(cal2) val={vdd/2} rise=1 td=7.9n targ v(cal1) val={vdd/2} rise=1 td=7.9n
.meas tran tf15 trig v(cal2) val={vdd/2} rise=1 td=9.3n targ v(cal1) val={vdd/2} rise=1 td=9.3n
.meas tran tcom trig v(cal2) val={vdd/2} rise=1 td=10.7n targ v(cal1) val={vdd/2} rise=1 td=10.7n

* falling edges
.meas tran tlof trig v(cal2) val={vdd/2} fall=1 td=2.75n targ v(cal1) val={vdd/2} fall=1 td=2.75n
.meas tran thif trig v(cal2) val={vdd/2} fall=1 td=4.15n targ v(cal1) val={vdd/2} fall=1 td=4.15n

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

* ring mode, p at mid code, then at coarse 0, then f
* CAL_DIV steps every 16 ring periods; div_ratio also carries the difference of the
* divider delays to a rising and a falling CAL_DIV, which puts it about 0.3 above 32
* ring_ratio is the ring step per edge over the launch step, from coarse 0 to 64
* a path output can pulse high for one path delay after its ring stops, so the check
* of the held outputs leaves the mode changes out
.meas tran tenable when v(ringp)={vdd/2} rise=1
.meas tran tfirst when v(xdut.outn_p)={0.1*vdd} fall=1 td=11.8n
.meas tran tring trig v(xdut.ring) val={vdd/2} rise=3 td=11.8n targ v(xdut.ring) val={vdd/2} rise=13 td=11.8n
.meas tran tring0 trig v(xdut.ring) val={vdd/2} rise=2 td=33n targ v(xdut.ring) val={vdd/2} rise=6 td=33n
.meas tran tringf trig v(xdut.ring) val={vdd/2} rise=3 td=36.3n targ v(xdut.ring) val={vdd/2} rise=7 td=36.3n
.meas tran cal1_ringp max v(cal1) from=12.5n to=35.9n
.meas tran cal2_ringp max v(cal2) from=12.5n to=35.9n
.meas tran cal1_ringf max v(cal1) from=36.6n to=41n
.meas tran cal2_ringf max v(cal2) from=36.6n to=41n
.meas tran tdiv1 when v(cal_div)={vdd/2} cross=1 td=11.8n
.meas tran tdiv2 when v(cal_div)={vdd/2} cross=2 td=11.8n
.meas tran ring_period_ps param='tring/10*1e12'
.meas tran start_ns param='(tfirst-tenable)*1e9'
.meas tran div_ratio param='2*(tdiv2-tdiv1)/(tring/10)'
.meas tran ring_period_f_ps param='tringf/4*1e12'
.meas tran cal_ring_max_v param='max(max(cal1_ringp,cal2_ringp),max(cal1_ringf,cal2_ringf))'
.meas tran ring_ratio param='(tring/10-tring0/4)/2/(tmid-tlo)'

.end
