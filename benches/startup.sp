whalepump startup: enable from zero rails, fast mode, full load, then disable
* ============================================================================
* startup.sp                    start-up from enable and the EN-low park
* ============================================================================

.param iload=50u
.include benches/bench_common.inc

* EN rises at 50 ns and falls again at 2.5 us with the rails charged
Ven     en_src     0  pwl(0 0 50n 0 50.3n {vdd} 2.5u {vdd} 2.5003u 0)
Ren     en_src     en       100
Vstby   stby_src   0  0
Rstby   stby_src   stby     100
Vrec    rec_src    0  {vdd}
Rrec    rec_src    rec_en   100
Vregoff regoff_src 0  0
Rregoff regoff_src reg_off  100

.ic v(vpp)=0 v(vbb)=0

.control
set num_threads=1
save vpp vbb xdut.pt1 xdut.pt2 xdut.pw1 xdut.pw2 xdut.nt1 xdut.nt2
option klu bypass=1
tran 2n 2.9u

set wr_singlescale
set wr_vecnames
wrdata startup.dat vpp vbb

* element-wise max and min of two waveforms
let ow1 = v(xdut.pt1) - v(xdut.pw1)
let ow2 = v(xdut.pt2) - v(xdut.pw2)
let pt_over_well = (ow1 + ow2 + abs(ow1 - ow2)) / 2
let nt_over_vbb = (v(xdut.nt1) + v(xdut.nt2) - abs(v(xdut.nt1) - v(xdut.nt2))) / 2 - v(vbb)
let pt_low = (v(xdut.pt1) + v(xdut.pt2) - abs(v(xdut.pt1) - v(xdut.pt2))) / 2

* excursions while starting, and after EN falls
meas tran vpp_plate_over_well max pt_over_well from=50n to=2.5u
meas tran vpp_plate_min min pt_low from=50n to=2.5u
meas tran vbb_plate_below min nt_over_vbb from=50n to=2.5u
meas tran vbb_plate_park min nt_over_vbb from=2.5u to=2.9u
meas tran vpp_plate_park min pt_low from=2.5u to=2.9u
echo "vpp_plate_over_well_v = $&vpp_plate_over_well"
echo "vpp_plate_min_v = $&vpp_plate_min"
echo "vbb_plate_excursion_v = $&vbb_plate_below"
echo "vbb_plate_park_v = $&vbb_plate_park"
echo "vpp_plate_park_v = $&vpp_plate_park"
.endc
.end
