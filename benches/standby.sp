whalepump standby: clock divided by four, 5 uA loads
* ============================================================================
* standby.sp                    standby supply current by charge balance
* ============================================================================

.param iload=5u
.include benches/bench_common.inc

Ven     en_src     0  pwl(0 0 40n 0 40.3n {vdd})
Ren     en_src     en       100
Vstby   stby_src   0  {vdd}
Rstby   stby_src   stby     100
Vrec    rec_src    0  {vdd}
Rrec    rec_src    rec_en   100
Vregoff regoff_src 0  0
Rregoff regoff_src reg_off  100

* Both pumps run their first phase after reset. The presets put the rails
* just beyond target after it, and apart, so that the run holds one more
* transfer of each rail with idle stretches between them.
.ic v(vpp)=2.972 v(vbb)=-0.955 v(xdut.vh)=2.972

* divider strings at their DC levels for the preset rails
* From a zero guess the operating-point search can drive a res_xhigh_po body
* out of range, which voids the run.
.nodeset v(xdut.xdiv_p.nu1)=2.7739 v(xdut.xdiv_p.nu2)=2.5757
+ v(xdut.xdiv_p.nu3)=2.3776 v(xdut.xdiv_p.nu4)=2.1795
+ v(xdut.xdiv_p.nu5)=1.9813 v(xdut.xdiv_p.nu6)=1.7832
+ v(xdut.xdiv_p.nu7)=1.5851 v(xdut.xdiv_p.nu8)=1.3869 v(xdut.fb_p)=1.1888
+ v(xdut.xdiv_p.nl1)=0.9907 v(xdut.xdiv_p.nl2)=0.7925
+ v(xdut.xdiv_p.nl3)=0.5944 v(xdut.xdiv_p.nl4)=0.3963
+ v(xdut.xdiv_p.nl5)=0.1981
.nodeset v(xdut.xdiv_n.nu1)=1.0041 v(xdut.xdiv_n.nu2)=0.8082
+ v(xdut.xdiv_n.nu3)=0.6123 v(xdut.xdiv_n.nu4)=0.4164
+ v(xdut.xdiv_n.nu5)=0.2205 v(xdut.fb_n)=0.0245 v(xdut.xdiv_n.nl1)=-0.1714
+ v(xdut.xdiv_n.nl2)=-0.3673 v(xdut.xdiv_n.nl3)=-0.5632
+ v(xdut.xdiv_n.nl4)=-0.7591

.control
set num_threads=1
save vpp vbb vdd i(vvdd) i(vvdrv) xdut.p_off1 xdut.p_off2 xdut.n_out1 xdut.n_out2
* At the default reltol of 1e-3 the comparator latches resolved the wrong
* way in 3 of 26 decisions of regulate at tt, with up to 40 mV of overdrive.
option klu bypass=1 reltol=3e-4
tran 2n 2.4u

let idd = -(i(vvdd) + i(vvdrv))
let p_off1 = v(xdut.p_off1)
let p_off2 = v(xdut.p_off2)
let n_out1 = v(xdut.n_out1)
let n_out2 = v(xdut.n_out2)
set wr_singlescale
set wr_vecnames
wrdata standby.dat idd vpp vbb p_off1 p_off2 n_out1 n_out2 vdd
.endc
.end
