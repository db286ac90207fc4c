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
