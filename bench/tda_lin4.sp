TDA linearity at the gain-4 setting
.param setting=0 tin=0
.include $ROOT/bench/tda_fixture.inc

.control
set num_threads=1
* the 200 ps step only bounds the time step between edges; the truncation error control takes the
* edges (design notes, 'Whole-macro run time, second cut')

* trim search: the lowest setting whose gain reaches 4, or the one below it if that is closer
* state lives in shell variables, because vectors stay behind in the plot of each run
set best = 62
set bestgain = 0
set previousgain = 0
set found = 0
set setting = 0
while $setting le 62
  alterparam setting = $setting
  alterparam tin = -0.5e-12
  reset
  tran 200p 6n
  meas tran sa when v(start)=0.6 rise=1
  meas tran sb when v(stop)=0.6 rise=1
  let lowout = sb - sa
  set low = "$&lowout"
  alterparam tin = 0.5e-12
  reset
  tran 200p 6n
  meas tran sa when v(start)=0.6 rise=1
  meas tran sb when v(stop)=0.6 rise=1
  let gain = (sb - sa - $low) / 1e-12
  set trialgain = "$&gain"
  echo "trial setting=$setting gain=$trialgain"
  if $trialgain ge 4
    set best = $setting
    set bestgain = $trialgain
    if $setting gt 0
      let below = 4 - $previousgain
      let above = $trialgain - 4
      if below lt above
        let previous = $setting - 1
        set best = "$&previous"
        set bestgain = $previousgain
      end
    end
    break
  end
  set previousgain = $trialgain
  let next = $setting + 1
  set setting = "$&next"
end
echo "trim setting=$best gain=$bestgain"

* ratio sweep at the chosen setting
alterparam setting = $best
foreach t -12e-12 -10e-12 -8e-12 -6e-12 -4e-12 -2e-12 -0.5e-12 0 0.5e-12 2e-12 4e-12 6e-12 8e-12 10e-12 12e-12
  alterparam tin = $t
  reset
  tran 200p 6n
  meas tran tstart when v(start)=0.6 rise=1
  meas tran tstop when v(stop)=0.6 rise=1
  meas tran t1 when v(in1)=0.6 rise=1
  meas tran t2 when v(in2)=0.6 rise=1
  let tinr = t2 - t1
  let tout = tstop - tstart
  echo "lin tin=$&tinr tout=$&tout"
end
.endc
.end
