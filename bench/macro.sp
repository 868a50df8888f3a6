LANTA whole macro at the lowest gain: offset step, then 5 ps, +-50 ps and +-200 ps through 50 ohm
.model adc_logic adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic} rise_delay=10p fall_delay=10p
.model dac_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p
.model ctrl_model d_cosim simulation="$ROOT/build/ctrl/lanta_ctrl_cosim.so" delay=100p
.include $ROOT/spice/lanta.spice

* supplies ramp from zero, so the run starts from a consistent all-zero state with no operating point
VDDA vdda 0 PWL(0 0 10n {vdd})
VDDD vddd 0 PWL(0 0 10n {vdd_logic})
VLO lo 0 0

* reference clock, 50 MHz, and reset
VCK ckr 0 PULSE(0 {vdd_logic} 30n 100p 100p 9.9n 20n)
RCK ckr clk_ref 50
VRST rstr 0 PWL(0 0 100n 0 100.1n {vdd_logic})
RRST rstr rst_n 50

* register writes: SETTING[0] = 0 at 210 ns, CONTROL = 1 (offset step) at 250 ns, then OFFSET[0] is read back
VWE we 0 PWL(0 0 200n 0 200.1n {vdd_logic} 220n {vdd_logic} 220.1n 0 240n 0 240.1n {vdd_logic} 260n {vdd_logic} 260.1n 0)
VA2 addr2 0 PWL(0 0 190n 0 190.1n {vdd_logic} 230n {vdd_logic} 230.1n 0 2780n 0 2780.1n {vdd_logic})
VA3 addr3 0 PWL(0 0 2780n 0 2780.1n {vdd_logic})
VW0 wdata0 0 PWL(0 0 230n 0 230.1n {vdd_logic} 270n {vdd_logic} 270.1n 0)

* edges under test, 15 ps ramps through 50 ohm: a discarded first reading, 5 ps, +-50 ps, and +-200 ps past toff
.param t1=1.35u t2=1.6u t3=1.85u t4=2.1u t5=2.35u t6=2.6u width=150n ramp=15p
VS1 src1 0 PWL(0 0
+ {t1} 0 {t1+ramp} {vdd} {t1+width} {vdd} {t1+width+ramp} 0
+ {t2} 0 {t2+ramp} {vdd} {t2+width} {vdd} {t2+width+ramp} 0
+ {t3} 0 {t3+ramp} {vdd} {t3+width} {vdd} {t3+width+ramp} 0
+ {t4+50p} 0 {t4+50p+ramp} {vdd} {t4+width} {vdd} {t4+width+ramp} 0
+ {t5} 0 {t5+ramp} {vdd} {t5+width} {vdd} {t5+width+ramp} 0
+ {t6+200p} 0 {t6+200p+ramp} {vdd} {t6+width} {vdd} {t6+width+ramp} 0)
VS2 src2 0 PWL(0 0
+ {t1} 0 {t1+ramp} {vdd} {t1+width} {vdd} {t1+width+ramp} 0
+ {t2+5p} 0 {t2+5p+ramp} {vdd} {t2+width} {vdd} {t2+width+ramp} 0
+ {t3+50p} 0 {t3+50p+ramp} {vdd} {t3+width} {vdd} {t3+width+ramp} 0
+ {t4} 0 {t4+ramp} {vdd} {t4+width} {vdd} {t4+width+ramp} 0
+ {t5+200p} 0 {t5+200p+ramp} {vdd} {t5+width} {vdd} {t5+width+ramp} 0
+ {t6} 0 {t6+ramp} {vdd} {t6+width} {vdd} {t6+width+ramp} 0)
RS1 src1 in1 50
RS2 src2 in2 50

XLANTA vdda vddd 0 in1 in2 clk_ref rst_n lo lo
+ lo lo addr2 addr3 wdata0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo we
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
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

.save v(in1) v(in2) v(vdda) v(xlanta.start) v(xlanta.stop) v(xlanta.wina) v(xlanta.winb)
+ v(xlanta.xtdl.t4) v(xlanta.xtdl.t12) v(xlanta.sel_cal) v(xlanta.launch) v(xlanta.done)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(over) v(valid) v(cal_done) v(cal_fail)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5)

.control
set num_threads=1
* the judged figure compares the word with the output skew and tap of the same run, so the
* whole-macro run keeps ngspice's default relative tolerance and a truncation bound of 1; the
* amplifier benches, whose figures are the amplifier's own timing, keep the tight ones
option reltol=1e-3 trtol=1
tran 2n 2.86u uic
meas tran vd find v(vdda) at=1u
let half = vd / 2
meas tran caldone when v(cal_done)=$&half rise=1
meas tran launches when v(xlanta.launch)=$&half rise=4

* offset code read back, six-bit two's complement
let offset = 0
foreach bit 0 1 2 3 4
  meas tran bitv find v(rd$bit) at=2.84u
  let offset = offset + (bitv gt half) * 2^$bit
end
meas tran signv find v(rd5) at=2.84u
let offset = offset - (signv gt half) * 32
echo "offset_code = $&offset"

* one line per reading
foreach case 0 5 50 -50 200 -200
  if $case eq 0
    set start = 1.35u
  end
  if $case eq 5
    set start = 1.6u
  end
  if $case eq 50
    set start = 1.85u
  end
  if $case eq -50
    set start = 2.1u
  end
  if $case eq 200
    set start = 2.35u
  end
  if $case eq -200
    set start = 2.6u
  end
  meas tran tstart when v(xlanta.start)=$&half rise=1 td=$start
  meas tran tstop when v(xlanta.stop)=$&half rise=1 td=$start
  meas tran ttap4 when v(xlanta.xtdl.t4)=$&half rise=1 td=$start
  meas tran ttap12 when v(xlanta.xtdl.t12)=$&half rise=1 td=$start
  let sample = tstart + 120n
  let late = tstart + 145n
  let tout = tstop - tstart
  let tap = (ttap12 - ttap4) / 8
  set line = ""
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
.endc
.end
