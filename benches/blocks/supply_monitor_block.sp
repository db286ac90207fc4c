supply_monitor_block
* ============================================================================
* supply_monitor_block.sp       supply monitor trips, hysteresis and current
* ============================================================================

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The ramp reaches 1.9 V at every corner, so that the current is read at the
* top of the supply range. The ripple sits at the standby pump rate.
.param t_up   = 10u
.param ripple = 10m
vramp   vdd_ramp 0        pwl(0 0 {t_up} 1.9 12u 1.9 22u 1.4)
vripple vdd_src  vdd_ramp sin(0 {ripple} 2.5meg)
rvdd    vdd_src  vdd      1

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* VREF = vref * vref_scale + vref_track * VDD, through 1 kohm
.param vref_scale = 1
.param vref_track = 0
vrefdc  vref_base 0         {vref*vref_scale}
eref    vref_src  vref_base vdd_src 0 {vref_track}
rref    vref_src  vref      1k

* ----------------------------------------------------------------------------
* Monitor and its load
* ----------------------------------------------------------------------------
xdut    vref vdd_ok vdd 0  supply_monitor
xload   vdd_ok vdd vdd 0 0 vdd vdd load_out sky130_fd_sc_hd__and3_1
cload   vdd_ok 0 10f

* poly strings at their level for VDD = 0
.nodeset v(xdut.nu1)=0 v(xdut.nu2)=0 v(xdut.tap)=0 v(xdut.nl1)=0
+ v(xdut.nl2)=0 v(xdut.nl3)=0 v(xdut.nl4)=0 v(xdut.nl5)=0 v(xdut.nl6)=0
+ v(xdut.nl7)=0 v(xdut.nl8)=0 v(xdut.rb1)=0 v(xdut.rb2)=0 v(xdut.rb3)=0
+ v(xdut.rb4)=0 v(xdut.rb5)=0 v(xdut.rb6)=0 v(xdut.rb7)=0 v(xdut.nbias)=0

.control
set num_threads=1
save vdd vdd_ok i(vramp)

* ----------------------------------------------------------------------------
* Slow ramps with ripple
* ----------------------------------------------------------------------------
* VDD_OK counts as high above half of VDD, and only once VDD is above 0.5 V,
* where a level starts to mean anything to a gate. Its absolute level below
* the trip is held by vdd_ok_below_trip_max_v: below the falling threshold
* less the ripple with VREF present, and below 1.0 V without it.
compose scales values 1 0 0
compose tracks values 0 0 0.666667
set chatter  = 0
set ok_below = 0
let index    = 0
foreach label reference novref tracking
  let scale = scales[index]
  let track = tracks[index]
  alterparam vref_scale = $&scale
  alterparam vref_track = $&track
  reset
  tran 2n 24u 0 5n

  meas tran t_live when v(vdd)=0.5 rise=1
  let okrel = v(vdd_ok) - 0.5*v(vdd)
  meas tran t_rise when okrel=0 rise=1 from=$&t_live
  meas tran vdd_at_rise find v(vdd) at=$&t_rise

  if index eq 0
    meas tran t_fall when okrel=0 fall=1 from=$&t_rise
    meas tran vdd_at_fall find v(vdd) at=$&t_fall
    let hysteresis = 1e3*(vdd_at_rise - vdd_at_fall)
    echo "vdd_rise_v = $&vdd_at_rise"
    echo "vdd_fall_v = $&vdd_at_fall"
    echo "hysteresis_mv = $&hysteresis"
    let guard = vdd_at_fall - 0.02
    set fall_guard = "$&guard"
  else
    let guard = 1.0
  end
  if index eq 1
    echo "trip_novref_v = $&vdd_at_rise"
  end
  if index eq 2
    echo "trip_tracking_v = $&vdd_at_rise"
  end

  * extra edges: one rise, and one fall when the run ends low
  let points = length(time)
  let high   = (okrel gt 0) * (v(vdd) gt 0.5)
  let steps  = abs(high[1,points-1] - high[0,points-2])
  let edges  = floor(mean(steps) * (points - 1) + 0.5)
  let chatter = $chatter + edges - (2 - high[points-1])
  set chatter = "$&chatter"

  let below   = v(vdd) lt guard
  let ok_case = vecmax(v(vdd_ok) * below)
  let ok_below = 0.5*($ok_below + ok_case + abs($ok_below - ok_case))
  set ok_below = "$&ok_below"
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Fast ramp from zero and settled current
* ----------------------------------------------------------------------------
alterparam vref_scale = 1
alterparam vref_track = 0
alterparam t_up = 1u
alterparam ripple = 0
reset
tran 1n 10u 0 5n

meas tran t_live when v(vdd)=0.5 rise=1
let okrel = v(vdd_ok) - 0.5*v(vdd)
meas tran t_rise when okrel=0 rise=1 from=$&t_live
meas tran vdd_at_rise find v(vdd) at=$&t_rise
echo "vdd_rise_fast_v = $&vdd_at_rise"

let points = length(time)
let high   = (okrel gt 0) * (v(vdd) gt 0.5)
let steps  = abs(high[1,points-1] - high[0,points-2])
let edges  = floor(mean(steps) * (points - 1) + 0.5)
let chatter = $chatter + edges - 1

let below   = v(vdd) lt $fall_guard
let ok_case = vecmax(v(vdd_ok) * below)
let ok_below = 0.5*($ok_below + ok_case + abs($ok_below - ok_case))

meas tran idd avg i(vramp) from=8u to=10u
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
echo "vdd_ok_below_trip_max_v = $&ok_below"
echo "chatter = $&chatter"
.endc

.end
