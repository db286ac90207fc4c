clock_monitor_block
* ============================================================================
* clock_monitor_block.sp        clock-loss delay, release and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDD ramps up in 50 ns with CLK low, so the first 300 ns show power-up with
* no clock. The load gate has its own supply to keep it out of the current.

vvdd   vdd_src   0  pwl(0 0 50n {vdd})
rvdd   vdd_src   vdd   1
vvddl  vddl_src  0  {vdd}
rvddl  vddl_src  vddl  1

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* Sources in series, each active in its own window:
*   300 ns    40/60 for 1 us
*   1300 ns   60/40 for 1 us, then low from the last fall at 2290 ns
*   2600 ns   40/60, then high from 2900 ns
*   3200 ns   falling edge, then 60/40 from 3210 ns
*   3510 ns   up to VDD/2 for 300 ns
*   3820 ns   40/60, then high at 4110 ns and down to VDD/2 at 4120 ns

vrun1  clk_src  n1  pulse(0 {vdd} 300n  0.3n 0.3n 9.7n   25n 40)
vrun2  n1       n2  pulse(0 {vdd} 1300n 0.3n 0.3n 14.7n  25n 40)
vrun3  n2       n3  pulse(0 {vdd} 2600n 0.3n 0.3n 9.7n   25n 12)
vhold  n3       n4  pulse(0 {vdd} 2900n 0.3n 0.3n 299.7n 1u  1)
vrun4  n4       n5  pulse(0 {vdd} 3210n 0.3n 0.3n 14.7n  25n 12)
vrun5  n5       n6  pulse(0 {vdd} 3820n 0.3n 0.3n 9.7n   25n 12)
vmid   n6       0   pwl(0 0 3510n 0 3510.3n {vdd/2} 3810n {vdd/2} 3810.3n 0
+                       4110n 0 4110.3n {vdd} 4120n {vdd} 4120.3n {vdd/2})
rclk   clk_src  clk  100

* ----------------------------------------------------------------------------
* Monitor and load
* ----------------------------------------------------------------------------

xmon   clk     clk_ok  vdd   0  clock_monitor
xload  clk_ok  vddl    vddl  0  0  vddl  vddl  load_out  sky130_fd_sc_hd__and3_1
cwire  clk_ok  0  10f

.control
set num_threads=1
save clk clk_ok vdd i(vvdd) i(vrun1)
tran 0.05n 4420n 0 0.1n

meas tran vdd_avg avg v(vdd) from=200n to=300n
let half = vdd_avg/2
set half = "$&half"

* ----------------------------------------------------------------------------
* Power-up with no clock
* ----------------------------------------------------------------------------

meas tran powerup_max max v(clk_ok) from=0 to=299n
echo "clk_ok_powerup_max_v = $&powerup_max"

* ----------------------------------------------------------------------------
* Park delay and release
* ----------------------------------------------------------------------------

meas tran park_low  trig v(clk) val=$half td=2285n fall=1 targ v(clk_ok) val=$half td=2290n fall=1
meas tran park_high trig v(clk) val=$half td=2895n rise=1 targ v(clk_ok) val=$half td=2900n fall=1
meas tran rel_low   trig v(clk) val=$half td=2595n rise=1 targ v(clk_ok) val=$half td=2595n rise=1
meas tran rel_high  trig v(clk) val=$half td=3195n fall=1 targ v(clk_ok) val=$half td=3195n rise=1
let park_low_ns  = 1e9*park_low
let park_high_ns = 1e9*park_high
let rel_low_ns   = 1e9*rel_low
let rel_high_ns  = 1e9*rel_high
echo "park_delay_low_ns = $&park_low_ns"
echo "park_delay_high_ns = $&park_high_ns"
echo "release_low_ns = $&rel_low_ns"
echo "release_high_ns = $&rel_high_ns"

* ----------------------------------------------------------------------------
* Running clock
* ----------------------------------------------------------------------------
* Windows open 10 ns after each release edge and close at the last edge.

let ok    = v(clk_ok) gt $half
let n     = length(ok)
let fall  = ok[0,n-2] - ok[1,n-1]
let t     = time[1,n-1]
let run   = ((t gt 310n) and (t lt 2290n)) or ((t gt 2610n) and (t lt 2885n))
let run   = run or ((t gt 3210n) and (t lt 3500n)) or ((t gt 3830n) and (t lt 4105n))
let trips = (fall gt 0) and run
let false_trips = mean(trips)*length(trips)
echo "false_trips = $&false_trips"

meas tran run_min1 min v(clk_ok) from=310n  to=2290n
meas tran run_min2 min v(clk_ok) from=2610n to=2885n
meas tran run_min3 min v(clk_ok) from=3210n to=3500n
meas tran run_min4 min v(clk_ok) from=3830n to=4105n
let run_min = min(min(run_min1, run_min2), min(run_min3, run_min4))
echo "clk_ok_min_running_v = $&run_min"

* ----------------------------------------------------------------------------
* Mid-rail clock
* ----------------------------------------------------------------------------

meas tran mid_from_low  min v(clk_ok) from=3510n to=3810n
meas tran mid_from_high min v(clk_ok) from=4120n to=4420n
let midrail = (mid_from_low lt $half) and (mid_from_high lt $half)
echo "midrail_detected = $&midrail"

* ----------------------------------------------------------------------------
* Supply current and CLK load
* ----------------------------------------------------------------------------
* Held windows open 150 ns after the last edge, once CLK_OK has fallen. The
* CLK load is the charge of one rising edge over VDD.

meas tran irun1 avg i(vvdd) from=400n  to=1300n
meas tran irun2 avg i(vvdd) from=1300n to=2275n
meas tran ilow  avg i(vvdd) from=2440n to=2600n
meas tran ihigh avg i(vvdd) from=3050n to=3200n
let idd_running = -1e6*min(irun1, irun2)
let idd_held    = -1e6*min(ilow, ihigh)
echo "idd_running_ua = $&idd_running"
echo "idd_held_ua = $&idd_held"

meas tran qclk integ i(vrun1) from=999.5n to=1004n
let clk_load = 1e15*abs(qclk)/vdd_avg
echo "clk_load_ff = $&clk_load"
.endc

.end
