LANTA whole macro at the lowest gain: offset step, 5 ps, +-50 ps, +-200 ps and a 500 MHz burst through 50 ohm
.model adc_logic adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic} rise_delay=10p fall_delay=10p
.model dac_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p
.model ctrl_model d_cosim simulation="$ROOT/build/ctrl/lanta_ctrl_cosim.so" delay=100p
.include $ROOT/spice/lanta.spice
* the sparse solver, not the configuration's KLU: under KLU the run at slow_cold stopped with a
* time step too small at 3.79 ns, during the supply ramp (design notes, 'Whole-macro run time,
* second cut'), and under the sparse solver it ran through at every corner
.option sparse

* supplies ramp from zero, so the run starts from a consistent all-zero state with no operating point
VDDA vdda 0 PWL(0 0 10n {vdd})
VDDD vddd 0 PWL(0 0 10n {vdd_logic})
VLO lo 0 0

* reference clock, 100 MHz, rising through 0.7 vdd_logic at 30 ns and every 10 ns after
* the flat tops and bottoms are kept 2.5 ns long, because the bridge samples the clock only at
* time points and a pointed wave can pass between two of them unseen
VCK ckr 0 PULSE(0 {vdd_logic} 28.25n 2.5n 2.5n 2.5n 10n)
RCK ckr clk_ref 50
VRST rstr 0 PWL(0 0 50n 0 50.1n {vdd_logic})
RRST rstr rst_n 50

* register writes: SETTING[0] = 0 at 80 ns, CONTROL = 1 (offset step) at 120 ns, then OFFSET[0] is read
VWE we 0 PWL(0 0 75n 0 75.1n {vdd_logic} 85n {vdd_logic} 85.1n 0 115n 0 115.1n {vdd_logic} 125n {vdd_logic} 125.1n 0)
VA2 addr2 0 PWL(0 0 70n 0 70.1n {vdd_logic} 100n {vdd_logic} 100.1n 0 140n 0 140.1n {vdd_logic})
VA3 addr3 0 PWL(0 0 140n 0 140.1n {vdd_logic})
VW0 wdata0 0 PWL(0 0 110n 0 110.1n {vdd_logic} 130n {vdd_logic} 130.1n 0)

* single pairs, 15 ps ramps through 50 ohm: a discarded first reading, 5 ps, +-50 ps and +-200 ps,
* 90 ns apart; the offset step has ended (CAL_DONE) by about 0.54 us
.param t1=0.60u t2=0.69u t3=0.78u t4=0.87u t5=0.96u t6=1.05u width=40n ramp=15p
* then a burst of 500 MHz clocks in series with the pairs, IN1 5 ps ahead, 100 ps edges. It starts
* 8 ns before the controller raises ARM again, so that the reading it gives is armed while the
* clocks run, and it lasts 56 ns, past that reading's release
.param tburst=1.112u nburst=28 period=2n edge=100p
VS1 src1 mid1 PWL(0 0
+ {t1} 0 {t1+ramp} {vdd} {t1+width} {vdd} {t1+width+ramp} 0
+ {t2} 0 {t2+ramp} {vdd} {t2+width} {vdd} {t2+width+ramp} 0
+ {t3} 0 {t3+ramp} {vdd} {t3+width} {vdd} {t3+width+ramp} 0
+ {t4+50p} 0 {t4+50p+ramp} {vdd} {t4+width} {vdd} {t4+width+ramp} 0
+ {t5} 0 {t5+ramp} {vdd} {t5+width} {vdd} {t5+width+ramp} 0
+ {t6+200p} 0 {t6+200p+ramp} {vdd} {t6+width} {vdd} {t6+width+ramp} 0)
VS2 src2 mid2 PWL(0 0
+ {t1} 0 {t1+ramp} {vdd} {t1+width} {vdd} {t1+width+ramp} 0
+ {t2+5p} 0 {t2+5p+ramp} {vdd} {t2+width} {vdd} {t2+width+ramp} 0
+ {t3+50p} 0 {t3+50p+ramp} {vdd} {t3+width} {vdd} {t3+width+ramp} 0
+ {t4} 0 {t4+ramp} {vdd} {t4+width} {vdd} {t4+width+ramp} 0
+ {t5+200p} 0 {t5+200p+ramp} {vdd} {t5+width} {vdd} {t5+width+ramp} 0
+ {t6} 0 {t6+ramp} {vdd} {t6+width} {vdd} {t6+width+ramp} 0)
VB1 mid1 0 PULSE(0 {vdd} {tburst} {edge} {edge} {period/2-edge} {period} {nburst})
VB2 mid2 0 PULSE(0 {vdd} {tburst+5p} {edge} {edge} {period/2-edge} {period} {nburst})
RS1 src1 in1 50
RS2 src2 in2 50

XLANTA vdda vddd 0 in1 in2 clk_ref rst_n lo lo
+ lo lo addr2 addr3 wdata0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo we
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ code0 code1 code2 code3 code4 code5 over valid cal_done cal_fail
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 lanta

* pin loads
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

.save v(in1) v(in2) v(vdda) v(xlanta.start) v(xlanta.stop) v(xlanta.wina) v(xlanta.winb)
+ v(xlanta.xtdl.t4) v(xlanta.xtdl.t12) v(xlanta.sel_cal) v(xlanta.launch) v(xlanta.done) v(xlanta.arm)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(over) v(valid) v(cal_done) v(cal_fail)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5)

.control
set num_threads=1
* the judged figure compares the word with the output skew and tap of the same run, so the
* whole-macro run keeps ngspice's default relative tolerance and a truncation bound of 1; the
* amplifier benches, whose figures are the amplifier's own timing, keep the tight ones
option reltol=1e-3 trtol=1
tran 2n 1.175u uic
meas tran vd find v(vdda) at=0.5u
let half = vd / 2
meas tran caldone when v(cal_done)=$&half rise=1
meas tran launches when v(xlanta.launch)=$&half rise=4

* offset code read back, six-bit two's complement
let offset = 0
foreach bit 0 1 2 3 4
  meas tran bitv find v(rd$bit) at=0.58u
  let offset = offset + (bitv gt half) * 2^$bit
end
meas tran signv find v(rd5) at=0.58u
let offset = offset - (signv gt half) * 32
echo "offset_code = $&offset"

* one line per reading: the word just after the line has sampled, the outputs before the next pair
foreach case 0 5 50 -50 200 -200
  if $case eq 0
    let start = 0.60u
  end
  if $case eq 5
    let start = 0.69u
  end
  if $case eq 50
    let start = 0.78u
  end
  if $case eq -50
    let start = 0.87u
  end
  if $case eq 200
    let start = 0.96u
  end
  if $case eq -200
    let start = 1.05u
  end
  meas tran tstart when v(xlanta.start)=$&half rise=1 td=$&start
  meas tran tstop when v(xlanta.stop)=$&half rise=1 td=$&start
  meas tran ttap4 when v(xlanta.xtdl.t4)=$&half rise=1 td=$&start
  meas tran ttap12 when v(xlanta.xtdl.t12)=$&half rise=1 td=$&start
  let sample = tstart + 15n
  let late = start + 60n
  let tout = tstop - tstart
  let tap = (ttap12 - ttap4) / 16
  set line = ""
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran qv find v(q$bit) at=$&sample
    set line = "$line q$bit=$&qv"
  end
  meas tran wa find v(xlanta.wina) at=$&sample
  meas tran wb find v(xlanta.winb) at=$&sample
  let code = 0
  foreach bit 0 1 2 3 4
    meas tran bitv find v(code$bit) at=$&late
    let code = code + (bitv gt half) * 2^$bit
  end
  meas tran signv find v(code5) at=$&late
  let code = code - (signv gt half) * 32
  meas tran ov find v(over) at=$&late
  meas tran va find v(valid) at=$&late
  let overbit = ov gt half
  let validbit = va gt half
  echo "reading case=$case tout=$&tout tap=$&tap vdd=$&vd wina=$&wa winb=$&wb code=$&code over=$&overbit valid=$&validbit $line"
end

* burst: every rise of DONE is one reading; the word is sampled after the line has sampled and
* again just before the controller releases ARM, and the two must agree
meas tran burst_end when v(in1)=$&half fall=28 td=1.102u
* ARM as the burst starts, and the time from the burst's start to the first rise of ARM in it:
* a reading armed while the clocks run shows ARM low at the start and rising within the burst
meas tran armv find v(xlanta.arm) at=1.112u
let armlow = armv lt half
echo "burst_arm_low_at_start = $&armlow"
if armlow
  meas tran tarm when v(xlanta.arm)=$&half rise=1 td=1.112u
  let armns = (tarm - 1.112u) * 1e9
  echo "burst_arm_ns = $&armns"
end
let readings = 0
let next = 1.102u
dowhile readings lt 8
  let tdone = 0
  meas tran tdone when v(xlanta.done)=$&half rise=1 td=$&next
  if tdone lt next
    break
  end
  if tdone gt burst_end
    break
  end
  meas tran trelease when v(xlanta.arm)=$&half fall=1 td=$&tdone
  meas tran tstart when v(xlanta.start)=$&half rise=1 td=$&next
  meas tran tstop when v(xlanta.stop)=$&half rise=1 td=$&next
  let early = tdone + 1n
  let held = trelease - 0.5n
  let tout = tstop - tstart
  set line = ""
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran qa find v(q$bit) at=$&early
    meas tran qb find v(q$bit) at=$&held
    set line = "$line q$bit=$&qa r$bit=$&qb"
  end
  let readings = readings + 1
  echo "burst reading=$&readings tout=$&tout vdd=$&vd $line"
  let next = trelease + 1n
end
echo "burst_count readings=$&readings"
.endc
.end
