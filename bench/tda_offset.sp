TDA input-referred offset at the largest load setting
.param setting=62 tin=0
.include $ROOT/bench/tda_fixture.inc

.control
set num_threads=1

* bisection for the input skew that gives zero output skew, bounded to 11 runs
set low = -30e-12
set high = 30e-12
set count = 0
while $count lt 11
  let middle = ($low + $high) / 2
  set tin = "$&middle"
  alterparam tin = $tin
  reset
  tran 50p 8n
  meas tran tstart when v(start)=0.6 rise=1
  meas tran tstop when v(stop)=0.6 rise=1
  meas tran t1 when v(in1)=0.6 rise=1
  meas tran t2 when v(in2)=0.6 rise=1
  meas tran wa find v(wina) at=7.9n
  meas tran wb find v(winb) at=7.9n
  meas tran vd find v(vdda) at=7.9n
  let tinr = t2 - t1
  let tout = tstop - tstart
  echo "point tin=$&tinr tout=$&tout wina=$&wa winb=$&wb vdd=$&vd"
  if tout gt 0
    set high = $tin
  else
    set low = $tin
  end
  let next = $count + 1
  set count = "$&next"
end
.endc
.end
