TDA gain at the largest load setting
.param setting=62 tin=0
.include $ROOT/bench/tda_fixture.inc

.control
set num_threads=1
* the 200 ps step only bounds the time step between edges; the truncation error control takes the
* edges (design notes, 'Whole-macro run time, second cut')
foreach t -2e-12 -1e-12 -0.5e-12 0 0.5e-12 1e-12 2e-12
  alterparam tin=$t
  reset
  tran 200p 6n
  meas tran tstart when v(start)=0.6 rise=1
  meas tran tstop when v(stop)=0.6 rise=1
  meas tran t1 when v(in1)=0.6 rise=1
  meas tran t2 when v(in2)=0.6 rise=1
  meas tran wa find v(wina) at=5.9n
  meas tran wb find v(winb) at=5.9n
  meas tran vd find v(vdda) at=5.9n
  let tinr = t2 - t1
  let tout = tstop - tstart
  echo "point tin=$&tinr tout=$&tout wina=$&wa winb=$&wb vdd=$&vd"
end
.endc
.end
