LANTA analog energy per measurement at the largest load setting, calibration path idle
* the supply ramps from zero, so the run starts from a consistent all-zero state with no operating point
VDDA vdda 0 PWL(0 0 2n {vdd})

* two measurements, 5 ps apart through 50 ohm; the second one is integrated from its arming to the next
.param ta=12n tb=52n width=20n ramp=15p period=40n
VS1 src1 0 PWL(0 0 {ta} 0 {ta+ramp} {vdd} {ta+width} {vdd} {ta+width+ramp} 0
+ {tb} 0 {tb+ramp} {vdd} {tb+width} {vdd} {tb+width+ramp} 0)
VS2 src2 0 PWL(0 0 {ta+5p} 0 {ta+5p+ramp} {vdd} {ta+width} {vdd} {ta+width+ramp} 0
+ {tb+5p} 0 {tb+5p+ramp} {vdd} {tb+width} {vdd} {tb+width+ramp} 0)
RS1 src1 in1 50
RS2 src2 in2 50

* ARM through 50 ohm: raised before each pair while both inputs are low, released after it
VARM arms 0 PWL(0 0 {ta-4n} 0 {ta-4n+50p} {vdd} {ta+width+5n} {vdd} {ta+width+5n+50p} 0
+ {tb-4n} 0 {tb-4n+50p} {vdd} {tb+width+5n} {vdd} {tb+width+5n+50p} 0)
RARM arms arm 50

* setting 62 on both banks, measure mode, rings off
VHI hi 0 PWL(0 0 2n {vdd})
VLO lo 0 0

XBUF vdda 0 in1 in2 cal1 cal2 lo arm a b lanta_inbuf
XCORE vdda 0 a b hi hi hi hi hi hi hi hi hi hi qa1 qa2 qb1 qb2 tda_core
XOUT vdda 0 qa1 qa2 qb1 qb2 start stop wina winb tda_out
XTDL vdda 0 start stop lo lo q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 done ring_div tdl
XCAL vdda 0 lo lo lo lo lo hi lo lo lo lo lo lo hi lo lo cal1 cal2 cal_div cal_delay

* digital pin loads
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
CQ7 q7 0 5f
CQ8 q8 0 5f
CQ9 q9 0 5f
CQ10 q10 0 5f
CQ11 q11 0 5f
CQ12 q12 0 5f
CQ13 q13 0 5f
CQ14 q14 0 5f
CQ15 q15 0 5f
CQ16 q16 0 5f
CQ17 q17 0 5f
CQ18 q18 0 5f
CQ19 q19 0 5f
CQ20 q20 0 5f
CQ21 q21 0 5f
CQ22 q22 0 5f
CQ23 q23 0 5f
CQ24 q24 0 5f
CQ25 q25 0 5f
CQ26 q26 0 5f
CQ27 q27 0 5f
CQ28 q28 0 5f
CQ29 q29 0 5f
CQ30 q30 0 5f
CQ31 q31 0 5f
CD done 0 5f
CWA wina 0 5f
CWB winb 0 5f
CRD ring_div 0 5f
CCD cal_div 0 5f

.save v(vdda) i(VDDA) v(start) v(stop)
* the step bound only fills the flat parts; against a bound of 50 ps the energy moved by 0.001 pJ
.tran 0.5n 92n uic
.meas tran charge_c integ i(VDDA) from={tb-5n} to={tb-5n+period}
.meas tran idle_a avg i(VDDA) from={ta-1.5n} to={ta-0.5n}
.meas tran energy_pj param='-charge_c*vdd*1e12'
.meas tran leakage_uw param='-idle_a*vdd*1e6'
.meas tran start_ok when v(start)={vdd/2} rise=2
.end
