whalepump load_step: fast mode, both loads 50 to 0 to 50 uA, rails preset near target
* ============================================================================
* load_step.sp                  rail response to full load steps
* ============================================================================

* the common DC loads are zero, and the stepped loads below take their place
.param iload=0
.include benches/bench_common.inc

* static pins through 100 ohm; EN releases the park state at 40 ns
Ven     en_src     0  pwl(0 0 40n 0 40.3n {vdd})
Ren     en_src     en       100
Vstby   stby_src   0  0
Rstby   stby_src   stby     100
Vrec    rec_src    0  {vdd}
Rrec    rec_src    rec_en   100
Vregoff regoff_src 0  0
Rregoff regoff_src reg_off  100

* stepped loads, 10 ns edges
Ivpp_step  vpp  0    pwl(0 50u 1u 50u 1.01u 0 2u 0 2.01u 50u)
Ivbb_step  0    vbb  pwl(0 50u 1u 50u 1.01u 0 2u 0 2.01u 50u)

* rails just beyond target, as in the regulate bench
.ic v(vpp)=3.02 v(vbb)=-1.02 v(xdut.vh)=3.02

* divider strings at their DC levels for the preset rails
* From a zero guess the operating-point search can drive a res_xhigh_po body
* out of range, which voids the run.
.nodeset v(xdut.xdiv_p.nu1)=2.8187 v(xdut.xdiv_p.nu2)=2.6173
+ v(xdut.xdiv_p.nu3)=2.4160 v(xdut.xdiv_p.nu4)=2.2147
+ v(xdut.xdiv_p.nu5)=2.0133 v(xdut.xdiv_p.nu6)=1.8120
+ v(xdut.xdiv_p.nu7)=1.6107 v(xdut.xdiv_p.nu8)=1.4093 v(xdut.fb_p)=1.2080
+ v(xdut.xdiv_p.nl1)=1.0067 v(xdut.xdiv_p.nl2)=0.8053
+ v(xdut.xdiv_p.nl3)=0.6040 v(xdut.xdiv_p.nl4)=0.4027
+ v(xdut.xdiv_p.nl5)=0.2013
.nodeset v(xdut.xdiv_n.nu1)=0.9982 v(xdut.xdiv_n.nu2)=0.7964
+ v(xdut.xdiv_n.nu3)=0.5945 v(xdut.xdiv_n.nu4)=0.3927
+ v(xdut.xdiv_n.nu5)=0.1909 v(xdut.fb_n)=-0.0109 v(xdut.xdiv_n.nl1)=-0.2127
+ v(xdut.xdiv_n.nl2)=-0.4145 v(xdut.xdiv_n.nl3)=-0.6164
+ v(xdut.xdiv_n.nl4)=-0.8182

.control
set num_threads=1
save vpp vbb
* At the default reltol of 1e-3 the comparator latches resolved the wrong
* way in 3 of 26 decisions of regulate at tt, with up to 40 mV of overdrive.
option klu bypass=1 reltol=3e-4
tran 3n 3u

* rail extremes after each step
meas tran vpp_unloaded_max  max v(vpp) from=1u to=2u
meas tran vbb_unloaded_min  min v(vbb) from=1u to=2u
meas tran vpp_step_min      min v(vpp) from=2u to=3u
meas tran vbb_step_max      max v(vbb) from=2u to=3u
echo "vpp_unloaded_max_v = $&vpp_unloaded_max"
echo "vbb_unloaded_min_v = $&vbb_unloaded_min"
echo "vpp_load_step_min_v = $&vpp_step_min"
echo "vbb_load_step_max_v = $&vbb_step_max"

set wr_singlescale
set wr_vecnames
wrdata load_step.dat vpp vbb
.endc
.end
