tdl development bench: tap delay, thermometer reading, done and ring mode

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* drivers, inverters fed by inverted pwl sources with 18 ps edges
* a short start pulse at 0.1 ns clears the stop latch, then measurement cycles
* every 4 ns from 2.5 ns with 150 ps stop pulses at 0 +14 -14 +55 -55 +110 -110 ps
VSTARTN startn 0 PWL(0 {vdd} 0.1n {vdd} 0.118n 0 0.5n 0 0.518n {vdd} 2.500n {vdd} 2.518n 0 4.700n 0
+ 4.718n {vdd} 6.500n {vdd} 6.518n 0 8.700n 0 8.718n {vdd} 10.500n {vdd} 10.518n 0 12.700n 0
+ 12.718n {vdd} 14.500n {vdd} 14.518n 0 16.700n 0 16.718n {vdd} 18.500n {vdd} 18.518n 0 20.700n 0
+ 20.718n {vdd} 22.500n {vdd} 22.518n 0 24.700n 0 24.718n {vdd} 26.500n {vdd} 26.518n 0 28.700n 0
+ 28.718n {vdd})
VSTOPN stopn 0 PWL(0 {vdd} 2.500n {vdd} 2.518n 0 2.650n 0 2.668n {vdd} 6.514n {vdd} 6.532n 0 6.664n 0
+ 6.682n {vdd} 10.486n {vdd} 10.504n 0 10.636n 0 10.654n {vdd} 14.555n {vdd} 14.573n 0 14.705n 0
+ 14.723n {vdd} 18.445n {vdd} 18.463n 0 18.595n 0 18.613n {vdd} 22.610n {vdd} 22.628n 0 22.760n 0
+ 22.778n {vdd} 26.390n {vdd} 26.408n 0 26.540n 0 26.558n {vdd})
* ring 8 from 31 ns to 37 ns, ring 16 from 39 ns to the end
VR8N ring8n 0 PWL(0 {vdd} 31n {vdd} 31.02n 0 37n 0 37.02n {vdd})
VR16N ring16n 0 PWL(0 {vdd} 39n {vdd} 39.02n 0)

XNST start startn 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XPST start startn vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=2
XNSP stop stopn 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XPSP stop stopn vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=2
XNR8 ring8 ring8n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR8 ring8 ring8n vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XNR16 ring16 ring16n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR16 ring16 ring16n vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1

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

.save v(start) v(ring8) v(ring16) v(done) v(ones) v(q8)
.save v(xtdl.t4) v(xtdl.t8) v(xtdl.t12) v(xtdl.t16)
.save v(xtdl.cka) v(xtdl.ckb) v(xtdl.ckc) v(xtdl.ckd)

.tran 5p 48.5n

* tap delay, first measurement cycle
.meas tran tap_rise trig v(xtdl.t4) val={vdd/2} td=2.5n rise=1 targ v(xtdl.t12) val={vdd/2} td=2.5n rise=1
.meas tran tap_fall trig v(xtdl.t4) val={vdd/2} td=2.5n fall=1 targ v(xtdl.t12) val={vdd/2} td=2.5n fall=1
.meas tran tap_ps param='tap_rise/8*1e12'
.meas tran tap_fall_ps param='tap_fall/8*1e12'

* thermometer count before each start falls
.meas tran ones_0 find v(ones) at=4.6n
.meas tran ones_p14 find v(ones) at=8.6n
.meas tran ones_m14 find v(ones) at=12.6n
.meas tran ones_p55 find v(ones) at=16.6n
.meas tran ones_m55 find v(ones) at=20.6n
.meas tran ones_p110 find v(ones) at=24.6n
.meas tran ones_m110 find v(ones) at=28.6n

* clock skew across the four flop branches
.meas tran tcka when v(xtdl.cka)={vdd/2} td=2.5n rise=1
.meas tran tckb when v(xtdl.ckb)={vdd/2} td=2.5n rise=1
.meas tran tckc when v(xtdl.ckc)={vdd/2} td=2.5n rise=1
.meas tran tckd when v(xtdl.ckd)={vdd/2} td=2.5n rise=1
.meas tran skew_ps param='(max(max(tcka,tckb),max(tckc,tckd))-min(min(tcka,tckb),min(tckc,tckd)))*1e12'

* done in the +55 ps cycle, where q8 rises
.meas tran tck4 when v(xtdl.ckc)={vdd/2} rise=1 td=14.5n
.meas tran tq8 when v(q8)={vdd/2} rise=1 td=14.5n
.meas tran tdone4 when v(done)={vdd/2} rise=1 td=14.5n
.meas tran tstart4 when v(start)={vdd/2} fall=1 td=14.5n
.meas tran tdonef4 when v(done)={vdd/2} fall=1 td=14.5n
.meas tran vdone4 find v(done) at=16.6n
.meas tran clk_to_q_ps param='(tq8-tck4)*1e12'
.meas tran done_after_clk_ps param='(tdone4-tck4)*1e12'
.meas tran done_after_start_ps param='(tdonef4-tstart4)*1e12'
.meas tran done_ok param='(tdone4 > tq8)*(tdonef4 > tstart4)*(vdone4 > 0.9*vdd)'

* energy of one measurement, the +14 ps cycle
.meas tran charge integ i(VDD) from=6.5n to=10.5n
.meas tran energy_pj param='-charge*vdd*1e12'

* ring periods and start-up
.meas tran ring8_start trig v(ring8) val={vdd/2} rise=1 targ v(xtdl.t8) val={0.9*vdd} td=31n rise=1
.meas tran ring16_start trig v(ring16) val={vdd/2} rise=1 targ v(xtdl.t16) val={0.9*vdd} td=39n rise=1
.meas tran start_ns param='max(ring8_start,ring16_start)*1e9'
.meas tran ring8_1p trig v(xtdl.t4) val={vdd/2} td=32n rise=1 targ v(xtdl.t4) val={vdd/2} td=32n rise=2
.meas tran ring16_1p trig v(xtdl.t4) val={vdd/2} td=40.5n rise=1 targ v(xtdl.t4) val={vdd/2} td=40.5n rise=2
.meas tran ring8_period_ps param='ring8_1p*1e12'
.meas tran ring16_period_ps param='ring16_1p*1e12'
.meas tran ring_tap_ps param='(ring16_period_ps-ring8_period_ps)/16'

.end
