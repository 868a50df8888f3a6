TDA input-referred offset at the largest load setting
.param setting=62 tin=0
.include $ROOT/bench/tda_fixture.inc

.control
set num_threads=1
* the 200 ps step only bounds the time step between edges; the truncation error control takes the
* edges (design notes, 'Whole-macro run time, second cut')

* each run sets a truncation bound of 1 after its reset, which restores the configuration's 0.1:
* in three samples the zero crossing moved by at most 0.13 ps, and a sample ran in 60% of the time

* five bisection steps over +-60 ps, then up to three false-position steps on the output skews at
* the ends of the bracket, where the amplifier is close to linear; the post script interpolates
* the zero crossing between the two closest points of opposite sign. Over +-30 ps one sample of
* 30 lay outside the bracket
set low = -60e-12
set high = 60e-12
set ylow = 0
set yhigh = 0
set havelow = 0
set havehigh = 0
set count = 0
while $count lt 8
  let middle = ($low + $high) / 2
  if $count ge 5
    if $havelow eq 1
      if $havehigh eq 1
        let middle = ($low) - ($ylow) * (($high) - ($low)) / (($yhigh) - ($ylow))
      end
    end
  end
  * a false-position step within 0.05 ps of an end of the bracket adds nothing that the post
  * script can tell apart from that end, so the search stops there
  let nearlow = abs(middle - ($low))
  let nearhigh = abs(($high) - middle)
  if nearlow lt 0.05e-12
    break
  end
  if nearhigh lt 0.05e-12
    break
  end
  set tin = "$&middle"
  alterparam tin = $tin
  reset
  option trtol=1
  tran 200p 8n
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
    set yhigh = "$&tout"
    set havehigh = 1
  else
    set low = $tin
    set ylow = "$&tout"
    set havelow = 1
  end
  let next = $count + 1
  * an output skew within 1 ps of zero is within about 0.03 ps of the offset at this gain; the
  * search stops there, before two points come closer than the post script can tell apart
  if abs(tout) lt 1e-12
    let next = 8
  end
  set count = "$&next"
end
.endc
.end
