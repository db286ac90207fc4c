whalepump regulate: fast mode, full load, rails preset near target
* ============================================================================
* regulate.sp                   fast-mode regulation with 50 uA loads
* ============================================================================

.param iload=50u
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

* rails just beyond target, so that recycling arms at once and the first
* transfers come within 0.2 us
.ic v(vpp)=3.02 v(vbb)=-1.02 v(xdut.vh)=3.02

.control
set num_threads=1
save vpp vbb vdd i(vvdd) i(vvdrv) xdut.pt1 xdut.pt2 xdut.pw1 xdut.pw2 xdut.nt1 xdut.nt2
save xdut.p_off1 xdut.p_off2 xdut.n_out1 xdut.n_out2
option klu bypass=1
tran 2n 1.4u

* waveforms for the window figures
let idd = -(i(vvdd) + i(vvdrv))
let p_off1 = v(xdut.p_off1)
let p_off2 = v(xdut.p_off2)
let n_out1 = v(xdut.n_out1)
let n_out2 = v(xdut.n_out2)
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vpp vbb idd p_off1 p_off2 n_out1 n_out2 vdd

* top-plate excursions over the window
* element-wise max and min of two waveforms
let ow1 = v(xdut.pt1) - v(xdut.pw1)
let ow2 = v(xdut.pt2) - v(xdut.pw2)
let pt_over_well = (ow1 + ow2 + abs(ow1 - ow2)) / 2
let nt_over_vbb = (v(xdut.nt1) + v(xdut.nt2) - abs(v(xdut.nt1) - v(xdut.nt2))) / 2 - v(vbb)
let pt_low = (v(xdut.pt1) + v(xdut.pt2) - abs(v(xdut.pt1) - v(xdut.pt2))) / 2
meas tran vpp_plate_over_well max pt_over_well from=0.3u to=1.4u
meas tran vpp_plate_min min pt_low from=0.3u to=1.4u
meas tran vbb_plate_below min nt_over_vbb from=0.3u to=1.4u
echo "vpp_plate_over_well_v = $&vpp_plate_over_well"
echo "vpp_plate_min_v = $&vpp_plate_min"
echo "vbb_plate_excursion_v = $&vbb_plate_below"
.endc
.end
