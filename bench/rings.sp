LANTA rings: line and calibration rings, tap delay, prescaler and calibration skew range
.param r8=0 r16=0 rp=0 start=0 launch=0
* which blocks a run holds: a run that exercises one block leaves the other out, which halves the
* devices that every time step evaluates (.if is evaluated again by alterparam and reset)
.param with_tdl=1 with_cal=1
* three calibration codes for the launched skews, applied one after another
.param code_a=0 code_b=1032 code_c=2047
* the supply ramps from zero, so every run starts from a consistent all-zero state with no operating point
VDDA vdda 0 PWL(0 0 3n {vdd})
VLO lo 0 0

* enables step up at 5 ns through 50 ohm
VR8 r8s 0 PWL(0 0 5n 0 5.05n {r8*vdd})
VR16 r16s 0 PWL(0 0 5n 0 5.05n {r16*vdd})
VRP rps 0 PWL(0 0 5n 0 5.05n {rp*vdd})
RR8 r8s ring8 50
RR16 r16s ring16 50
RRP rps ringp 50
RRF lo ringf 50

* start step for the line at 6 ns
VST sts 0 PWL(0 0 6n 0 6.015n {start*vdd})
RST sts start 50

* three launches, at 6, 11 and 16 ns, each 1.5 ns long; the code changes 1 ns after each launch ends
VLA las 0 PWL(0 0 6n 0 6.015n {launch*vdd} 7.5n {launch*vdd} 7.515n 0
+ 11n 0 11.015n {launch*vdd} 12.5n {launch*vdd} 12.515n 0 16n 0 16.015n {launch*vdd})
RLA las launch 50

* calibration code bits: code_a until 8.5 ns, code_b until 13.5 ns, then code_c
.func cbit(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
VC0 c0 0 PWL(0 {vdd*cbit(code_a,0)} 8.5n {vdd*cbit(code_a,0)} 8.6n {vdd*cbit(code_b,0)} 13.5n {vdd*cbit(code_b,0)} 13.6n {vdd*cbit(code_c,0)})
VC1 c1 0 PWL(0 {vdd*cbit(code_a,1)} 8.5n {vdd*cbit(code_a,1)} 8.6n {vdd*cbit(code_b,1)} 13.5n {vdd*cbit(code_b,1)} 13.6n {vdd*cbit(code_c,1)})
VC2 c2 0 PWL(0 {vdd*cbit(code_a,2)} 8.5n {vdd*cbit(code_a,2)} 8.6n {vdd*cbit(code_b,2)} 13.5n {vdd*cbit(code_b,2)} 13.6n {vdd*cbit(code_c,2)})
VC3 c3 0 PWL(0 {vdd*cbit(code_a,3)} 8.5n {vdd*cbit(code_a,3)} 8.6n {vdd*cbit(code_b,3)} 13.5n {vdd*cbit(code_b,3)} 13.6n {vdd*cbit(code_c,3)})
VC4 c4 0 PWL(0 {vdd*cbit(code_a,4)} 8.5n {vdd*cbit(code_a,4)} 8.6n {vdd*cbit(code_b,4)} 13.5n {vdd*cbit(code_b,4)} 13.6n {vdd*cbit(code_c,4)})
VC5 c5 0 PWL(0 {vdd*cbit(code_a,5)} 8.5n {vdd*cbit(code_a,5)} 8.6n {vdd*cbit(code_b,5)} 13.5n {vdd*cbit(code_b,5)} 13.6n {vdd*cbit(code_c,5)})
VC6 c6 0 PWL(0 {vdd*cbit(code_a,6)} 8.5n {vdd*cbit(code_a,6)} 8.6n {vdd*cbit(code_b,6)} 13.5n {vdd*cbit(code_b,6)} 13.6n {vdd*cbit(code_c,6)})
VC7 c7 0 PWL(0 {vdd*cbit(code_a,7)} 8.5n {vdd*cbit(code_a,7)} 8.6n {vdd*cbit(code_b,7)} 13.5n {vdd*cbit(code_b,7)} 13.6n {vdd*cbit(code_c,7)})
VC8 c8 0 PWL(0 {vdd*cbit(code_a,8)} 8.5n {vdd*cbit(code_a,8)} 8.6n {vdd*cbit(code_b,8)} 13.5n {vdd*cbit(code_b,8)} 13.6n {vdd*cbit(code_c,8)})
VC9 c9 0 PWL(0 {vdd*cbit(code_a,9)} 8.5n {vdd*cbit(code_a,9)} 8.6n {vdd*cbit(code_b,9)} 13.5n {vdd*cbit(code_b,9)} 13.6n {vdd*cbit(code_c,9)})
VC10 c10 0 PWL(0 {vdd*cbit(code_a,10)} 8.5n {vdd*cbit(code_a,10)} 8.6n {vdd*cbit(code_b,10)} 13.5n {vdd*cbit(code_b,10)} 13.6n {vdd*cbit(code_c,10)})

.if (with_tdl == 1)
XTDL vdda 0 start lo ring8 ring16 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 done ring_div tdl
CRD ring_div 0 5f
CDN done 0 5f
.endif
.if (with_cal == 1)
XCAL vdda 0 launch lo c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 ringp ringf cal1 cal2 cal_div cal_delay
* next stage of the calibration outputs, calibration path selected and armed
VSEL sel 0 PWL(0 0 3n {vdd})
XBUF vdda 0 lo lo cal1 cal2 sel sel a b lanta_inbuf
CA a 0 8f
CB b 0 8f
CCD cal_div 0 5f
.endif

.control
set num_threads=1
* every run but the prescaler run bounds the truncation error at 1; reset restores the netlist
* options, so the bound is set after each reset (1 keeps ring periods within 0.1% of the
* amplifier benches' bound at half the run time)

* first run, line alone: the stage and half-stage taps of a start edge
* every run saves only the nodes that it measures
alterparam with_cal = 0
alterparam start = 1
reset
option trtol=1
save v(vdda) v(xtdl.t4) v(xtdl.t5) v(xtdl.t6) v(xtdl.t7) v(xtdl.t8) v(xtdl.t9) v(xtdl.t10) v(xtdl.t11) v(xtdl.t12)
save v(xtdl.h5) v(xtdl.h6) v(xtdl.h7) v(xtdl.h8) v(xtdl.h9) v(xtdl.h10) v(xtdl.h11) v(xtdl.h12)
tran 100p 9n uic
meas tran vdd_now find v(vdda) at=4n
let half = vdd_now / 2
set half = "$&half"
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now
set low = "$&low"
set high = "$&high"
meas tran ta when v(xtdl.t4)=$half rise=1 td=5n
meas tran tb when v(xtdl.t12)=$half rise=1 td=5n
let stage = (tb - ta) / 8
set stagestart = "$&stage"
* falling half-stage taps of stages 5 to 12, each from the rising stage input to the falling inner node
meas tran fin5 when v(xtdl.t4)=$half rise=1 td=5n
meas tran fout5 when v(xtdl.h5)=$half fall=1 td=5n
meas tran fin6 when v(xtdl.t5)=$half rise=1 td=5n
meas tran fout6 when v(xtdl.h6)=$half fall=1 td=5n
meas tran fin7 when v(xtdl.t6)=$half rise=1 td=5n
meas tran fout7 when v(xtdl.h7)=$half fall=1 td=5n
meas tran fin8 when v(xtdl.t7)=$half rise=1 td=5n
meas tran fout8 when v(xtdl.h8)=$half fall=1 td=5n
meas tran fin9 when v(xtdl.t8)=$half rise=1 td=5n
meas tran fout9 when v(xtdl.h9)=$half fall=1 td=5n
meas tran fin10 when v(xtdl.t9)=$half rise=1 td=5n
meas tran fout10 when v(xtdl.h10)=$half fall=1 td=5n
meas tran fin11 when v(xtdl.t10)=$half rise=1 td=5n
meas tran fout11 when v(xtdl.h11)=$half fall=1 td=5n
meas tran fin12 when v(xtdl.t11)=$half rise=1 td=5n
meas tran fout12 when v(xtdl.h12)=$half fall=1 td=5n
let fallsum = fout5 - fin5 + fout6 - fin6 + fout7 - fin7 + fout8 - fin8
let fallsum = fallsum + fout9 - fin9 + fout10 - fin10 + fout11 - fin11 + fout12 - fin12
let tapfall = fallsum / 8
let taprise = stage - tapfall
set tapfall = "$&tapfall"
set taprise = "$&taprise"
alterparam start = 0
alterparam with_cal = 1

* second run, calibration delay alone: the launched skew at three codes
alterparam with_tdl = 0
alterparam launch = 1
reset
option trtol=1
save v(cal1) v(cal2)
tran 100p 18n uic
* launched skew, positive means cal1 first
meas tran t1a when v(cal1)=$half rise=1 td=5n
meas tran t2a when v(cal2)=$half rise=1 td=5n
meas tran t1b when v(cal1)=$half rise=1 td=10n
meas tran t2b when v(cal2)=$half rise=1 td=10n
meas tran t1c when v(cal1)=$half rise=1 td=15n
meas tran t2c when v(cal2)=$half rise=1 td=15n
let skew = (t2a - t1a) * 1e12
set skewlo = "$&skew"
let skew = (t2b - t1b) * 1e12
set skewmid = "$&skew"
let skew = (t2c - t1c) * 1e12
set skewhi = "$&skew"
echo "launch code=0 skew_ps=$skewlo"
echo "launch code=1032 skew_ps=$skewmid"
echo "launch code=2047 skew_ps=$skewhi"
alterparam launch = 0
alterparam with_tdl = 1

* third to fifth runs, each ring with its own block alone: ring 8 and ring 16 are the line ring
* at that many stages, ring 1 the calibration ring through path p at mid-code. Each gives its start
* and its period over one cycle, from the second rise to the third, by which the ring has left its
* start. A line ring runs 30 stages for its start and three periods of 2N + 11 stages (the closure
* and the entry add 11); the calibration ring runs for 3 ns, over seven periods at typical.
foreach ring 8 16 1
  if $ring eq 1
    alterparam with_tdl = 0
    alterparam rp = 1
    alterparam code_a = 1032
    alterparam code_c = 1032
    set node = "xcal.ring"
    set stop = 8e-9
  else
    alterparam with_cal = 0
    alterparam r$ring = 1
    set node = "xtdl.line"
    let stoprun = 5n + (30 + 3 * (2 * $ring + 11)) * $stagestart
    set stop = "$&stoprun"
  end
  reset
  option trtol=1
  save v($node)
  tran 100p $stop uic
  * the first full-swing edge: a rise through 90% if the node sat below 10% at the enable, a fall
  * through 10% if it sat above 90%, and otherwise the first rise through 90% after a fall through
  * 10%
  meas tran v0 find v($node) at=5n
  if v0 lt $low
    meas tran tedge when v($node)=$high rise=1 td=5n
  else
    if v0 gt $high
      meas tran tedge when v($node)=$low fall=1 td=5n
    else
      meas tran tlow when v($node)=$low fall=1 td=5n
      meas tran tedge when v($node)=$high rise=1 td=tlow
    end
  end
  let startrun = tedge - 5n
  set start$ring = "$&startrun"
  meas tran pa when v($node)=$half rise=2 td=5n
  meas tran pb when v($node)=$half rise=3 td=5n
  let periodrun = pb - pa
  set period$ring = "$&periodrun"
  if $ring eq 1
    alterparam with_tdl = 1
    alterparam rp = 0
    alterparam code_a = 0
    alterparam code_c = 2047
  else
    alterparam with_cal = 1
    alterparam r$ring = 0
  end
end

* sixth run, line alone: the division ratio of the prescaler on the 8-tap ring, from two
* consecutive edges of its output against the ring period of the same run. This long run keeps
* ngspice's default tolerances, which lengthen the period by a few percent; the ratio does not
* depend on that, and the divided frequency is the strict ring period times the ratio. From any
* state the prescaler toggles twice within 34 periods.
alterparam with_cal = 0
alterparam r8 = 1
reset
option reltol=1e-3 trtol=7
let stopdiv = 5n + (30 + 34 * 27) * $stagestart
set stopdiv = "$&stopdiv"
save v(ring_div) v(xtdl.line)
tran 100p $stopdiv uic
meas tran da when v(ring_div)=$half cross=1 td=5n
meas tran db when v(ring_div)=$half cross=2 td=5n
meas tran p8la when v(xtdl.line)=$half rise=2 td=5n
meas tran p8lb when v(xtdl.line)=$half rise=4 td=5n
let p8l = (p8lb - p8la) / 2
set p8l = "$&p8l"
let ratio = 2 * (db - da) / p8l
set divratio = "$&ratio"
alterparam r8 = 0
alterparam with_cal = 1

* figures; a tap is half a stage, and the LSB is the larger of the two half-stage taps
let stagering = ($period16 - $period8) / 16
let startmax = $start8
if $start16 gt startmax
  let startmax = $start16
end
if $start1 gt startmax
  let startmax = $start1
end
let tap_rise_ps = $taprise * 1e12
let tap_fall_ps = $tapfall * 1e12
let tap_ps = tap_rise_ps
if tap_fall_ps gt tap_ps
  let tap_ps = tap_fall_ps
end
let start_ns = startmax * 1e9
let stage_ps = stagering * 1e12
let lsb_g32_ps = tap_ps / 32
let tap_ring_ps = stage_ps / 2
let tap_start_ps = $stagestart / 2 * 1e12
let tap_diff_ps = tap_ring_ps - tap_start_ps
let ring8_period_ps = $period8 * 1e12
let ring8_period_loose_ps = $p8l * 1e12
let ring16_period_ps = $period16 * 1e12
let calring_period_ps = $period1 * 1e12
let ring_div_ratio = $divratio
let ring_div_mhz = 1 / ($divratio * $period8) / 1e6
let start8_ns = $start8 * 1e9
let start16_ns = $start16 * 1e9
let startp_ns = $start1 * 1e9
echo "start_ns = $&start_ns"
echo "start8_ns = $&start8_ns"
echo "start16_ns = $&start16_ns"
echo "startp_ns = $&startp_ns"
echo "stage_ps = $&stage_ps"
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "tap_ps = $&tap_ps"
echo "lsb_g32_ps = $&lsb_g32_ps"
echo "tap_ring_ps = $&tap_ring_ps"
echo "tap_start_ps = $&tap_start_ps"
echo "tap_diff_ps = $&tap_diff_ps"
echo "ring8_period_ps = $&ring8_period_ps"
echo "ring8_period_loose_ps = $&ring8_period_loose_ps"
echo "ring16_period_ps = $&ring16_period_ps"
echo "calring_period_ps = $&calring_period_ps"
echo "ring_div_ratio = $&ring_div_ratio"
echo "ring_div_mhz = $&ring_div_mhz"
echo "skew_lo_ps = $skewlo"
echo "skew_mid_ps = $skewmid"
echo "skew_hi_ps = $skewhi"
.endc
.end
