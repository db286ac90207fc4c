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
save vpp vbb vdd vdrv i(vvdd) i(vvdrv)
save xdut.pt1 xdut.pt2 xdut.pw1 xdut.pw2 xdut.nt1 xdut.nt2 xdut.pb1 xdut.pb2 xdut.nb1 xdut.nb2
save xdut.p_off1 xdut.p_off2 xdut.n_out1 xdut.n_out2
* At the default reltol of 1e-3 the comparator latches resolved the wrong
* way in 3 of 26 decisions of regulate at tt, with up to 40 mV of overdrive.
option klu bypass=1 reltol=3e-4
tran 3n 1.4u

* waveforms for the window figures
let idd = -(i(vvdd) + i(vvdrv))
let p_off1 = v(xdut.p_off1)
let p_off2 = v(xdut.p_off2)
let n_out1 = v(xdut.n_out1)
let n_out2 = v(xdut.n_out2)
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vpp vbb idd p_off1 p_off2 n_out1 n_out2 vdd

* plate waveforms for the excursion figures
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
