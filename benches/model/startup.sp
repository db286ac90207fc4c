model_startup
* ============================================================================
* startup.sp                    transistor start-up against the model
* ============================================================================

.param iload=50u
.include benches/bench_common.inc

* EN rises at 50 ns, fast mode, recycling enabled
Ven     en_src     0  pwl(0 0 50n 0 50.3n {vdd})
Ren     en_src     en       100
Vstby   stby_src   0  0
Rstby   stby_src   stby     100
Vrec    rec_src    0  {vdd}
Rrec    rec_src    rec_en   100
Vregoff regoff_src 0  0
Rregoff regoff_src reg_off  100

.ic v(vpp)=0 v(vbb)=0 v(xdut.vh)={vdd} v(xdut.fb_p)=0

* divider strings at their DC levels for the preset rails
* From a zero guess the operating-point search can drive a res_xhigh_po body
* out of range, which voids the run.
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

.control
set num_threads=1
save vpp vbb
* At the default reltol of 1e-3 the comparator latches resolved the wrong
* way in 3 of 26 decisions of regulate at tt, with up to 40 mV of overdrive.
option klu bypass=1 reltol=3e-4
tran 3n 1.6u
set wr_singlescale
set wr_vecnames
wrdata startup.dat vpp vbb
.endc
.end
