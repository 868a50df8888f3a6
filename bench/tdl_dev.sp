tdl development bench: tap delay, thermometer reading, done and ring mode

VDD vdd 0 {vdd}

* drivers, inverters fed by inverted pwl sources with 18 ps edges
* measurement cycles start every 4 ns from 1 ns, stop offsets 0 0 +25 -25 +50 -50 +100 -100 ps
VSTARTN startn 0 PWL(0 {vdd} 1.000n {vdd} 1.018n 0 3.500n 0 3.518n {vdd}
+ 5.000n {vdd} 5.018n 0 7.500n 0 7.518n {vdd} 9.000n {vdd} 9.018n 0 11.500n 0 11.518n {vdd}
+ 13.000n {vdd} 13.018n 0 15.500n 0 15.518n {vdd} 17.000n {vdd} 17.018n 0 19.500n 0 19.518n {vdd}
+ 21.000n {vdd} 21.018n 0 23.500n 0 23.518n {vdd} 25.000n {vdd} 25.018n 0 27.500n 0 27.518n {vdd}
+ 29.000n {vdd} 29.018n 0 31.500n 0 31.518n {vdd})
VSTOPN stopn 0 PWL(0 {vdd} 1.000n {vdd} 1.018n 0 1.200n 0 1.218n {vdd}
+ 5.000n {vdd} 5.018n 0 5.200n 0 5.218n {vdd} 9.025n {vdd} 9.043n 0 9.225n 0 9.243n {vdd}
+ 12.975n {vdd} 12.993n 0 13.175n 0 13.193n {vdd} 17.050n {vdd} 17.068n 0 17.250n 0 17.268n {vdd}
+ 20.950n {vdd} 20.968n 0 21.150n 0 21.168n {vdd} 25.100n {vdd} 25.118n 0 25.300n 0 25.318n {vdd}
+ 28.900n {vdd} 28.918n 0 29.100n 0 29.118n {vdd})
* ring 8 from 34 ns to 42 ns, ring 16 from 44 ns to 54 ns
VR8N ring8n 0 PWL(0 {vdd} 34n {vdd} 34.02n 0 42n 0 42.02n {vdd})
VR16N ring16n 0 PWL(0 {vdd} 44n {vdd} 44.02n 0 54n 0 54.02n {vdd})

XNST start startn 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XPST start startn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XNSP stop stopn 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XPSP stop stopn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XNR8 ring8 ring8n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR8 ring8 ring8n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNR16 ring16 ring16n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR16 ring16 ring16n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

XTDL vdd 0 start stop ring8 ring16 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done ring_div tdl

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
CDONE done 0 5f
CDIV ring_div 0 5f

* thermometer count
BONES ones 0 V=(v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15))/{vdd}

.save v(start) v(stop) v(ring8) v(ring16) v(done) v(ring_div) v(ones) v(q9)
.save v(xtdl.t4) v(xtdl.t8) v(xtdl.t12) v(xtdl.t16) v(xtdl.line)
.save v(xtdl.cka) v(xtdl.ckb) v(xtdl.ckc) v(xtdl.ckd)

.tran 1p 56n

* tap delay, first start edge
.meas tran tap_rise trig v(xtdl.t4) val={vdd/2} rise=1 targ v(xtdl.t12) val={vdd/2} rise=1
.meas tran tap_fall trig v(xtdl.t4) val={vdd/2} fall=1 targ v(xtdl.t12) val={vdd/2} fall=1
.meas tran tap_ps param='tap_rise/8*1e12'
.meas tran tap_fall_ps param='tap_fall/8*1e12'

* thermometer count before each start falls
.meas tran ones_0 find v(ones) at=7.3n
.meas tran ones_p25 find v(ones) at=11.3n
.meas tran ones_m25 find v(ones) at=15.3n
.meas tran ones_p50 find v(ones) at=19.3n
.meas tran ones_m50 find v(ones) at=23.3n
.meas tran ones_p100 find v(ones) at=27.3n
.meas tran ones_m100 find v(ones) at=31.3n

* clock skew across the four flop branches, second cycle
.meas tran tcka when v(xtdl.cka)={vdd/2} rise=2
.meas tran tckb when v(xtdl.ckb)={vdd/2} rise=2
.meas tran tckc when v(xtdl.ckc)={vdd/2} rise=2
.meas tran tckd when v(xtdl.ckd)={vdd/2} rise=2
.meas tran skew_ps param='(max(max(tcka,tckb),max(tckc,tckd))-min(min(tcka,tckb),min(tckc,tckd)))*1e12'

* done, cycle at +100 ps where q9 rises
.meas tran tck7 when v(xtdl.ckc)={vdd/2} rise=7
.meas tran tq9 when v(q9)={vdd/2} rise=1
.meas tran tdone7 when v(done)={vdd/2} rise=7
.meas tran tstart7 when v(start)={vdd/2} fall=7
.meas tran tdonef7 when v(done)={vdd/2} fall=7
.meas tran vdone7 find v(done) at=27.4n
.meas tran clk_to_q_ps param='(tq9-tck7)*1e12'
.meas tran done_after_clk_ps param='(tdone7-tck7)*1e12'
.meas tran done_after_start_ps param='(tdonef7-tstart7)*1e12'
.meas tran done_ok param='(tdone7 > tq9)*(tdonef7 > tstart7)*(vdone7 > 0.9*vdd)'

* ring periods and start-up
.meas tran ring8_start trig v(ring8) val={vdd/2} rise=1 targ v(xtdl.t8) val={0.9*vdd} td=34n rise=1
.meas tran ring16_start trig v(ring16) val={vdd/2} rise=1 targ v(xtdl.t16) val={0.9*vdd} td=44n rise=1
.meas tran start_ns param='max(ring8_start,ring16_start)*1e9'
.meas tran ring8_3p trig v(xtdl.t4) val={vdd/2} td=36n rise=1 targ v(xtdl.t4) val={vdd/2} td=36n rise=4
.meas tran ring16_2p trig v(xtdl.t4) val={vdd/2} td=47n rise=1 targ v(xtdl.t4) val={vdd/2} td=47n rise=3
.meas tran ring8_period_ps param='ring8_3p/3*1e12'
.meas tran ring16_period_ps param='ring16_2p/2*1e12'
.meas tran ring_tap_ps param='(ring16_period_ps-ring8_period_ps)/16'

.end
