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
