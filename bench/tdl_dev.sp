tdl development bench: taps, zero-time reading, clock skew, done and energy

* the supply ramps from zero, so the run starts from a consistent all-zero state with no operating point
VDD vdd 0 PWL(0 0 0.5n {vdd})
VDRV vdrv 0 PWL(0 0 0.5n {vdd})

* drivers, inverters fed by inverted pwl sources with 18 ps edges
* a short start pulse at 1.1 ns clears the stop latch, then one measurement every 3 ns from 2 ns
* with a 150 ps stop pulse at 0, -40, -30, -20, -10, +10, +20, +30 and +40 ps from start
VSTARTN startn 0 PWL(0 {vdd} 1.100n {vdd} 1.118n 0 1.500n 0 1.518n {vdd} 2.000n {vdd} 2.018n 0
+ 3.600n 0 3.618n {vdd} 5.000n {vdd} 5.018n 0 6.600n 0 6.618n {vdd} 8.000n {vdd} 8.018n 0 9.600n 0
+ 9.618n {vdd} 11.000n {vdd} 11.018n 0 12.600n 0 12.618n {vdd} 14.000n {vdd} 14.018n 0 15.600n 0
+ 15.618n {vdd} 17.000n {vdd} 17.018n 0 18.600n 0 18.618n {vdd} 20.000n {vdd} 20.018n 0 21.600n 0
+ 21.618n {vdd} 23.000n {vdd} 23.018n 0 24.600n 0 24.618n {vdd} 26.000n {vdd} 26.018n 0 27.600n 0
+ 27.618n {vdd})
VSTOPN stopn 0 PWL(0 {vdd} 2.000n {vdd} 2.018n 0 2.150n 0 2.168n {vdd} 4.960n {vdd} 4.978n 0
+ 5.110n 0 5.128n {vdd} 7.970n {vdd} 7.988n 0 8.120n 0 8.138n {vdd} 10.980n {vdd} 10.998n 0
+ 11.130n 0 11.148n {vdd} 13.990n {vdd} 14.008n 0 14.140n 0 14.158n {vdd} 17.010n {vdd} 17.028n 0
+ 17.160n 0 17.178n {vdd} 20.020n {vdd} 20.038n 0 20.170n 0 20.188n {vdd} 23.030n {vdd} 23.048n 0
+ 23.180n 0 23.198n {vdd} 26.040n {vdd} 26.058n 0 26.190n 0 26.208n {vdd})
VRN ringn 0 PWL(0 0 0.5n {vdd})

XNST start startn 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XPST start startn vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=2
XNSP stop stopn 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XPSP stop stopn vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=2
XNR ring ringn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR ring ringn vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1

XTDL vdd 0 start stop ring ring q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 done ring_div tdl

* digital input loads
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
CDONE done 0 5f
CDIV ring_div 0 5f

* thermometer count
BONES ones 0 V=(v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)
+ +v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15)+v(q16)+v(q17)+v(q18)+v(q19)+v(q20)
+ +v(q21)+v(q22)+v(q23)+v(q24)+v(q25)+v(q26)+v(q27)+v(q28)+v(q29)+v(q30)+v(q31))/{vdd}

.save v(start) v(stop) v(done) v(ones) v(q15) i(VDD)
.save v(xtdl.t4) v(xtdl.t12)
.save v(xtdl.h5) v(xtdl.h6) v(xtdl.h7) v(xtdl.h8) v(xtdl.h9) v(xtdl.h10) v(xtdl.h11) v(xtdl.h12) v(xtdl.t5) v(xtdl.t6) v(xtdl.t7) v(xtdl.t8) v(xtdl.t9) v(xtdl.t10) v(xtdl.t11)
.save v(xtdl.cka) v(xtdl.ckb) v(xtdl.ckc) v(xtdl.ckd) v(xtdl.xf0.xf.ck) v(xtdl.xf31.ck)

.tran 50p 29n uic

* stage and half-stage taps of the first start edge
.meas tran ta when v(xtdl.t4)={vdd/2} rise=1 td=2n
.meas tran tb when v(xtdl.t12)={vdd/2} rise=1 td=2n
.meas tran stage_ps param='(tb-ta)/8*1e12'
.meas tran fall5 trig v(xtdl.t4) val={vdd/2} td=2n rise=1 targ v(xtdl.h5) val={vdd/2} td=2n fall=1
.meas tran fall6 trig v(xtdl.t5) val={vdd/2} td=2n rise=1 targ v(xtdl.h6) val={vdd/2} td=2n fall=1
.meas tran fall7 trig v(xtdl.t6) val={vdd/2} td=2n rise=1 targ v(xtdl.h7) val={vdd/2} td=2n fall=1
.meas tran fall8 trig v(xtdl.t7) val={vdd/2} td=2n rise=1 targ v(xtdl.h8) val={vdd/2} td=2n fall=1
.meas tran fall9 trig v(xtdl.t8) val={vdd/2} td=2n rise=1 targ v(xtdl.h9) val={vdd/2} td=2n fall=1
.meas tran fall10 trig v(xtdl.t9) val={vdd/2} td=2n rise=1 targ v(xtdl.h10) val={vdd/2} td=2n fall=1
.meas tran fall11 trig v(xtdl.t10) val={vdd/2} td=2n rise=1 targ v(xtdl.h11) val={vdd/2} td=2n fall=1
.meas tran fall12 trig v(xtdl.t11) val={vdd/2} td=2n rise=1 targ v(xtdl.h12) val={vdd/2} td=2n fall=1
.meas tran tap_fall_ps param='(fall5+fall6+fall7+fall8+fall9+fall10+fall11+fall12)/8*1e12'
.meas tran tap_rise_ps param='stage_ps-tap_fall_ps'
.meas tran tap_ps param='max(tap_rise_ps,tap_fall_ps)'
.meas tran tap_mismatch_pct param='abs(tap_rise_ps-tap_fall_ps)/min(tap_rise_ps,tap_fall_ps)*100'

* thermometer count before each start falls
.meas tran ones_0 find v(ones) at=3.5n
.meas tran ones_m40 find v(ones) at=6.5n
.meas tran ones_m30 find v(ones) at=9.5n
.meas tran ones_m20 find v(ones) at=12.5n
.meas tran ones_m10 find v(ones) at=15.5n
.meas tran ones_p10 find v(ones) at=18.5n
.meas tran ones_p20 find v(ones) at=21.5n
.meas tran ones_p30 find v(ones) at=24.5n
.meas tran ones_p40 find v(ones) at=27.5n

* clock skew across the four flop branches and two far flops
.meas tran tcka when v(xtdl.cka)={vdd/2} td=2n rise=1
.meas tran tckb when v(xtdl.ckb)={vdd/2} td=2n rise=1
.meas tran tckc when v(xtdl.ckc)={vdd/2} td=2n rise=1
.meas tran tckd when v(xtdl.ckd)={vdd/2} td=2n rise=1
.meas tran tck0 when v(xtdl.xf0.xf.ck)={vdd/2} td=2n rise=1
.meas tran tck31 when v(xtdl.xf31.ck)={vdd/2} td=2n rise=1
.meas tran skew_ps param='(max(max(tcka,tckb),max(tckc,tckd))-min(min(tcka,tckb),min(tckc,tckd)))*1e12'
.meas tran skew_inner_ps param='abs(tck31-tck0)*1e12'

* done in the -40 ps cycle, where q15 falls after the sixteen ones of zero time
.meas tran tckdone when v(xtdl.ckb)={vdd/2} rise=1 td=5n
.meas tran tq15 when v(q15)={vdd/2} fall=1 td=5n
.meas tran tdonerise when v(done)={vdd/2} rise=1 td=5n
.meas tran tstartfall when v(start)={vdd/2} fall=1 td=5n
.meas tran tdonefall when v(done)={vdd/2} fall=1 td=5n
.meas tran vdone find v(done) at=6.5n
.meas tran clk_to_q_ps param='(tq15-tckdone)*1e12'
.meas tran done_after_clk_ps param='(tdonerise-tckdone)*1e12'
.meas tran done_after_start_ps param='(tdonefall-tstartfall)*1e12'
.meas tran done_ok param='(tdonerise > tq15)*(tdonefall > tstartfall)*(vdone > 0.9*vdd)'

* energy of one measurement, the +10 ps cycle: start and stop edges, settle and the start fall
.meas tran charge integ i(VDD) from=16.5n to=19.5n
.meas tran energy_pj param='-charge*vdd*1e12'
.end
