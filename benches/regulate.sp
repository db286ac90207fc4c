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
