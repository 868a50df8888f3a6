LANTA rings: line and calibration rings, tap delay, prescaler and calibration skew range
.param r8=0 r16=0 rp=0 rf=0 start=0 code=1032 launch=0
* the supply ramps from zero, so every run starts from a consistent all-zero state with no operating point
VDDA vdda 0 PWL(0 0 3n {vdd})
VLO lo 0 0

* enables step up at 5 ns through 50 ohm
VR8 r8s 0 PWL(0 0 5n 0 5.05n {r8*vdd})
VR16 r16s 0 PWL(0 0 5n 0 5.05n {r16*vdd})
VRP rps 0 PWL(0 0 5n 0 5.05n {rp*vdd})
VRF rfs 0 PWL(0 0 5n 0 5.05n {rf*vdd})
RR8 r8s ring8 50
RR16 r16s ring16 50
RRP rps ringp 50
RRF rfs ringf 50

* start step for the line, launch step for the calibration paths
VST sts 0 PWL(0 0 6n 0 6.015n {start*vdd})
RST sts start 50


VLA las 0 PWL(0 0 6n 0 6.015n {launch*vdd})
RLA las launch 50

* calibration code bits
VC0 c0 0 {vdd*(code-2*floor(code/2))}
VC1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
VC7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}
VC8 c8 0 {vdd*(floor(code/256)-2*floor(code/512))}
VC9 c9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
VC10 c10 0 {vdd*floor(code/1024)}

XTDL vdda 0 start lo ring8 ring16 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done ring_div tdl
XCAL vdda 0 launch lo c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 ringp ringf cal1 cal2 cal_div cal_delay
* next stage of the calibration outputs, calibration path selected
VSEL sel 0 PWL(0 0 3n {vdd})
XBUF vdda 0 lo lo cal1 cal2 sel a b lanta_inbuf
CA a 0 8f
CB b 0 8f
CRD ring_div 0 5f
CCD cal_div 0 5f
CDN done 0 5f

.save v(xtdl.line) v(xtdl.t4) v(xtdl.t12) v(ring_div) v(xcal.ring) v(cal_div) v(cal1) v(cal2) v(vdda)
.control
set num_threads=1
* tap delay of a start edge
alterparam start = 1
reset
tran 20p 10n uic
meas tran vdd_now find v(vdda) at=4n
let half = vdd_now / 2
set half = "$&half"
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now
set low = "$&low"
set high = "$&high"
meas tran ta when v(xtdl.t4)=$half rise=1 td=5n
meas tran tb when v(xtdl.t12)=$half rise=1 td=5n
let tap = (tb - ta) / 8
set tapstart = "$&tap"
* run lengths follow the tap: the 8-tap ring runs 27 taps a period and its divider needs up to
* 48 periods, the 16-tap ring 43 taps a period for 17 periods, both after the 5 ns enable
let stop8 = 5n + 1404 * tap
let stop16 = 5n + 731 * tap
set stop8 = "$&stop8"
set stop16 = "$&stop16"
alterparam start = 0

* line ring at 8 and 16 taps
* a truncation bound of 1 keeps ring periods within 0.1% of the amplifier benches' bound at half
* the run time; reset restores the netlist options, so the bound is set after each reset
alterparam r8 = 1
reset
option trtol=1
tran 100p $stop8 uic
meas tran tlow when v(xtdl.line)=$low fall=1 td=5n
meas tran thigh when v(xtdl.line)=$high rise=1 td=tlow
let start8 = thigh - 5n
set start8 = "$&start8"
meas tran p8a when v(xtdl.line)=$half rise=5 td=5n
meas tran p8b when v(xtdl.line)=$half rise=15 td=5n
let p8 = (p8b - p8a) / 10
set p8 = "$&p8"
meas tran da when v(ring_div)=$half rise=1 td=5n
meas tran db when v(ring_div)=$half fall=1 td=da
let divf = 1 / (2 * (db - da))
set divf = "$&divf"
alterparam r8 = 0
alterparam r16 = 1
reset
option trtol=1
tran 100p $stop16 uic
meas tran tlow when v(xtdl.line)=$low fall=1 td=5n
meas tran thigh when v(xtdl.line)=$high rise=1 td=tlow
let start16 = thigh - 5n
set start16 = "$&start16"
meas tran p16a when v(xtdl.line)=$half rise=5 td=5n
meas tran p16b when v(xtdl.line)=$half rise=15 td=5n
let p16 = (p16b - p16a) / 10
set p16 = "$&p16"
alterparam r16 = 0

* calibration ring through path p at mid-code
alterparam rp = 1
reset
option trtol=1
tran 100p 29n uic
meas tran tlow when v(xcal.ring)=$low fall=1 td=5n
meas tran thigh when v(xcal.ring)=$high rise=1 td=tlow
let startp = thigh - 5n
set startp = "$&startp"
meas tran ppa when v(xcal.ring)=$half rise=5 td=5n
meas tran ppb when v(xcal.ring)=$half rise=15 td=5n
let pp = (ppb - ppa) / 10
set pp = "$&pp"
alterparam rp = 0

* launched skew at the lowest, middle and highest code; positive means cal1 first
alterparam launch = 1
foreach code 0 1032 2047
  alterparam code = $code
  reset
  tran 20p 8n uic
  meas tran t1 when v(cal1)=$half rise=1 td=5n
  meas tran t2 when v(cal2)=$half rise=1 td=5n
  let skew = (t2 - t1) * 1e12
  echo "launch code=$code skew_ps=$&skew"
  if $code eq 0
    set skewlo = "$&skew"
  end
  if $code eq 1032
    set skewmid = "$&skew"
  end
  if $code eq 2047
    set skewhi = "$&skew"
  end
end

* figures
let tapring = ($p16 - $p8) / 16
let startmax = $start8
if $start16 gt startmax
  let startmax = $start16
end
if $startp gt startmax
  let startmax = $startp
end
let start_ns = startmax * 1e9
let lsb_g32_ps = tapring / 32 * 1e12
let tap_ring_ps = tapring * 1e12
let tap_start_ps = $tapstart * 1e12
let tap_diff_ps = tap_ring_ps - tap_start_ps
let ring8_period_ps = $p8 * 1e12
let ring16_period_ps = $p16 * 1e12
let calring_period_ps = $pp * 1e12
let ring_div_mhz = $divf / 1e6
echo "start_ns = $&start_ns"
echo "lsb_g32_ps = $&lsb_g32_ps"
echo "tap_ring_ps = $&tap_ring_ps"
echo "tap_start_ps = $&tap_start_ps"
echo "tap_diff_ps = $&tap_diff_ps"
echo "ring8_period_ps = $&ring8_period_ps"
echo "ring16_period_ps = $&ring16_period_ps"
echo "calring_period_ps = $&calring_period_ps"
echo "ring_div_mhz = $&ring_div_mhz"
echo "skew_lo_ps = $skewlo"
echo "skew_mid_ps = $skewmid"
echo "skew_hi_ps = $skewhi"
.endc
.end
