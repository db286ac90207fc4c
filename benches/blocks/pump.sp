pump
* ============================================================================
* pump.sp                       switch array output current at 10 MHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and rails
* ----------------------------------------------------------------------------

.param vgate_high = 3.2
.param vgate_low  = -1.0
.param tplate     = 13n
.param tgate      = 2n
.param period     = 100n

vvdd   vdd_src   0  {vdd}
rvdd   vdd_src   vdd       1
vvdrv  vdrv_src  0  {vdd}
rvdrv  vdrv_src  vdrv      1
vvpp   vpp_src   0  3.0
rvpp   vpp       vpp_src   1
vvbb   vbb_src   0  -1.0
rvbb   vbb       vbb_src   1

* ----------------------------------------------------------------------------
* Bottom plates, 100 ohm drive
* ----------------------------------------------------------------------------
* Phase A runs from 0 to 25 ns and phase B from 50 to 75 ns, each followed by
* a dead slot in which the plates hold their levels.

vpb1   pb1_src   0  pulse(0 {vdd} 0 {tplate} {tplate} {period/2-tplate} {period})
vpb2   pb2_src   0  pulse({vdd} 0 0 {tplate} {tplate} {period/2-tplate} {period})
vnb1   nb1_src   0  pulse(0 {vdd} 0 {tplate} {tplate} {period/2-tplate} {period})
vnb2   nb2_src   0  pulse({vdd} 0 0 {tplate} {tplate} {period/2-tplate} {period})
rpb1   pb1_src   pb1       100
rpb2   pb2_src   pb2       100
rnb1   nb1_src   nb1       100
rnb2   nb2_src   nb2       100

* ----------------------------------------------------------------------------
* Switch gates, 100 ohm drive
* ----------------------------------------------------------------------------
* Each switch closes with the edge of its own plate and opens at the start
* of the dead slot that follows.

vpcg1  pcg1_src  0  pulse(0 {vgate_high} {period/2} {tgate} {tgate} {period/4-tgate} {period})
vpcg2  pcg2_src  0  pulse(0 {vgate_high} 0 {tgate} {tgate} {period/4-tgate} {period})
vpog1  pog1_src  0  pulse({vgate_high} 0 0 {tgate} {tgate} {period/4-tgate} {period})
vpog2  pog2_src  0  pulse({vgate_high} 0 {period/2} {tgate} {tgate} {period/4-tgate} {period})
vngg1  ngg1_src  0  pulse({vgate_low} {vdd} 0 {tgate} {tgate} {period/4-tgate} {period})
vngg2  ngg2_src  0  pulse({vgate_low} {vdd} {period/2} {tgate} {tgate} {period/4-tgate} {period})
vnog1  nog1_src  0  pulse({vgate_low} {vdd} {period/2} {tgate} {tgate} {period/4-tgate} {period})
vnog2  nog2_src  0  pulse({vgate_low} {vdd} 0 {tgate} {tgate} {period/4-tgate} {period})
rpcg1  pcg1_src  pcg1      100
rpcg2  pcg2_src  pcg2      100
rpog1  pog1_src  pog1      100
rpog2  pog2_src  pog2      100
rngg1  ngg1_src  ngg1      100
rngg2  ngg2_src  ngg2      100
rnog1  nog1_src  nog1      100
rnog2  nog2_src  nog2      100

* recycling gates held off
vprec  prec      0  0
vprecb precb     vdrv  0
vnrec  nrec      0  0
vnrecb nrecb     vdrv  0

* ----------------------------------------------------------------------------
* Switch array
* ----------------------------------------------------------------------------

xdut   pb1 pb2 nb1 nb2 pt1 pt2 nt1 nt2 pw1 pw2
+      pcg1 pcg2 pog1 pog2 ngg1 ngg2 nog1 nog2 prec precb nrec nrecb
+      vpp vbb vdd vdrv 0  switch_array

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The first three cycles charge the top plates, so the average is taken over
* the five whole cycles after them.

.control
set num_threads=1
option klu
save i(vvpp) i(vvbb)
tran 20p 800n 0 100p

let ivpp = i(vvpp)
let ivbb = -i(vvbb)
meas tran qvpp integ ivpp from=300n to=800n
meas tran qvbb integ ivbb from=300n to=800n
let vpp_ua = qvpp/500n*1e6
let vbb_ua = qvbb/500n*1e6
echo "vpp_ua = $&vpp_ua"
echo "vbb_ua = $&vbb_ua"
.endc

.end
