whalepump supply_ramp: VDD and VDRV ramp from zero with EN tied to VDD
* ============================================================================
* supply_ramp.sp                power-up with EN tied high
* ============================================================================

.param iload=50u tramp=1u
.param tstart=20n tend={tstart+tramp} tstop={tend+1.28u}

* supplies ramp together from zero, through 1 ohm
Vvdd   vdd_src   0  pwl(0 0 {tstart} 0 {tend} {vdd})
Rvdd   vdd_src   vdd   1
Vvdrv  vdrv_src  0  pwl(0 0 {tstart} 0 {tend} {vdd})
Rvdrv  vdrv_src  vdrv  1

* reference present from the start, through 1 kohm
Vvref  vref_src  0  {vref}
Rvref  vref_src  vref  1k

* 40 MHz clock on the ramping supply, through 100 ohm
Vclk_run  clk_run  0  pulse(0 1 0 0.3n 0.3n 12.2n 25n)
Bclk      clk_src  0  v = v(clk_run) * v(vdd_src)
Rclk      clk_src  clk  100

* EN and REC_EN tied to VDD, STBY and REG_OFF to VSS
Ren     vdd      en       100
Rrec    vdd      rec_en   100
Rstby   stby     0        100
Rregoff reg_off  0        100

* loads ramp with the supply
Cvpp   vpp  0  200p
Cvbb   vbb  0  200p
Bivpp  vpp  0  i = {iload} * v(vdd_src) / {vdd}
Bivbb  0  vbb  i = {iload} * v(vdd_src) / {vdd}

Xdut vdd vdrv 0 vpp vbb vref clk en stby rec_en reg_off whalepump
.include cells/whalepump.spice

.ic v(vpp)=0 v(vbb)=0 v(xdut.vh)=0 v(xdut.fb_p)=0

* divider strings at their DC levels for zero rails
.nodeset v(xdut.xdiv_p.nu1)=0 v(xdut.xdiv_p.nu2)=0 v(xdut.xdiv_p.nu3)=0
+ v(xdut.xdiv_p.nu4)=0 v(xdut.xdiv_p.nu5)=0 v(xdut.xdiv_p.nu6)=0
+ v(xdut.xdiv_p.nu7)=0 v(xdut.xdiv_p.nu8)=0 v(xdut.xdiv_p.nl1)=0
+ v(xdut.xdiv_p.nl2)=0 v(xdut.xdiv_p.nl3)=0 v(xdut.xdiv_p.nl4)=0
+ v(xdut.xdiv_p.nl5)=0
.nodeset v(xdut.xdiv_n.nu1)=1.0909 v(xdut.xdiv_n.nu2)=0.9818
+ v(xdut.xdiv_n.nu3)=0.8727 v(xdut.xdiv_n.nu4)=0.7636
+ v(xdut.xdiv_n.nu5)=0.6545 v(xdut.fb_n)=0.5455 v(xdut.xdiv_n.nl1)=0.4364
+ v(xdut.xdiv_n.nl2)=0.3273 v(xdut.xdiv_n.nl3)=0.2182
+ v(xdut.xdiv_n.nl4)=0.1091

* the run lasts the ramp and 1.28 us of start-up, so a longer ramp can be
* given with tramp alone
.tran 3n {tstop}

.control
set num_threads=1
save vpp vbb vdd vdrv xdut.vh i(vvdd) i(vvdrv)
save xdut.pt1 xdut.pt2 xdut.pw1 xdut.pw2 xdut.nt1 xdut.nt2 xdut.pb1 xdut.pb2 xdut.nb1 xdut.nb2
save xdut.p_lock xdut.vdd_ok
option klu bypass=1 reltol=3e-4
run

let idd = -(i(vvdd) + i(vvdrv))
let vh = v(xdut.vh)
let p_lock = v(xdut.p_lock)
let vdd_ok = v(xdut.vdd_ok)
set wr_singlescale
set wr_vecnames
wrdata supply_ramp.dat vpp vbb idd vdd vh vdd_ok p_lock

let pt1 = v(xdut.pt1)
let pt2 = v(xdut.pt2)
let pw1 = v(xdut.pw1)
let pw2 = v(xdut.pw2)
let nt1 = v(xdut.nt1)
let nt2 = v(xdut.nt2)
let pb1 = v(xdut.pb1)
let pb2 = v(xdut.pb2)
let nb1 = v(xdut.nb1)
let nb2 = v(xdut.nb2)
wrdata plates.dat pt1 pt2 pw1 pw2 nt1 nt2 pb1 pb2 nb1 nb2 vbb vdrv

.endc
.end
