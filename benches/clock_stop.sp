whalepump clock_stop: clock stopped low in a dead slot and high in a phase slot, then EN falls
* ============================================================================
* clock_stop.sp                 clock loss and restart in regulation
* ============================================================================

.param iload=50u
.param stop_low=412.5n run_low=1.625u stop_high=1.95u run_high=2.25u en_fall=2.352u

* supplies through 1 ohm, reference through 1 kohm
Vvdd   vdd_src   0  {vdd}
Rvdd   vdd_src   vdd   1
Vvdrv  vdrv_src  0  {vdd}
Rvdrv  vdrv_src  vdrv  1
Vvref  vref_src  0  {vref}
Rvref  vref_src  vref  1k

* rail loads
Cvpp   vpp  0  200p
Cvbb   vbb  0  200p
Ivpp   vpp  0  {iload}
Ivbb   0  vbb  {iload}

* clock with two stops
* The first stop holds CLK low from a falling edge in the second half of a
* dead slot, the second holds it high from a rising edge in a phase slot.
* Each stop and restart falls on an edge of the running clock, so no runt
* pulse reaches the generator.
Vclk_run  clk_run   0  pulse(0 {vdd} 0 0.3n 0.3n 12.2n 25n)
Vgate_lo  gate_lo   0  pwl(0 1 {stop_low} 1 {stop_low+0.3n} 0 {run_low} 0 {run_low+0.3n} 1)
Vgate_hi  gate_hi   0  pwl(0 0 {stop_high} 0 {stop_high+0.3n} 1 {run_high} 1 {run_high+0.3n} 0)
Bclk      clk_src   0  v = max(min(v(clk_run), {vdd}*v(gate_lo)), {vdd}*v(gate_hi))
Rclk      clk_src   clk  100

* static pins through 100 ohm
* EN releases the park state at 40 ns and falls 2 ns into the first phase
* slot after the second restart, which always runs, so the park is entered
* asynchronously during a VBB transfer. REG_OFF is raised for the decision
* before each stop, so that at every corner both pumps run next: recycling
* is closed when the clock stops low, and a VBB transfer has begun when it
* stops high. REG_OFF changes only while the clock runs or the pumps park.
Ven     en_src     0  pwl(0 0 40n 0 40.3n {vdd} {en_fall} {vdd} {en_fall+0.3n} 0)
Ren     en_src     en       100
Vstby   stby_src   0  0
Rstby   stby_src   stby     100
Vrec    rec_src    0  {vdd}
Rrec    rec_src    rec_en   100
Vregoff regoff_src 0  pwl(0 0 {stop_low-87.2n} 0 {stop_low-86.9n} {vdd} 1u {vdd} 1.0003u 0
+                         {stop_high-74.7n} 0 {stop_high-74.4n} {vdd} {stop_high+150n} {vdd}
+                         {stop_high+150.3n} 0)
Rregoff regoff_src reg_off  100

Xdut vdd vdrv 0 vpp vbb vref clk en stby rec_en reg_off whalepump
.include cells/whalepump.spice
.include benches/supply_monitor_nodeset.inc

.ic v(vpp)=3.02 v(vbb)=-1.02 v(xdut.vh)=3.02

* divider strings at their DC levels for the preset rails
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
save vpp vbb vdd vdrv clk i(vvdd) i(vvdrv)
save xdut.pt1 xdut.pt2 xdut.pw1 xdut.pw2 xdut.nt1 xdut.nt2 xdut.pb1 xdut.pb2 xdut.nb1 xdut.nb2
save xdut.p_rec xdut.n_rec xdut.n_out1 xdut.n_out2 xdut.clk_ok
save xdut.ngg1 xdut.ngg2 xdut.nog1 xdut.nog2
option klu bypass=1 reltol=3e-4
tran 3n 2.47u

let idd = -(i(vvdd) + i(vvdrv))
let p_rec = v(xdut.p_rec)
let n_rec = v(xdut.n_rec)
let n_out1 = v(xdut.n_out1)
let n_out2 = v(xdut.n_out2)
let clk_ok = v(xdut.clk_ok)
let ngg1 = v(xdut.ngg1)
let ngg2 = v(xdut.ngg2)
let nog1 = v(xdut.nog1)
let nog2 = v(xdut.nog2)
set wr_singlescale
set wr_vecnames
wrdata clock_stop.dat vpp vbb idd clk clk_ok p_rec n_rec n_out1 n_out2 ngg1 ngg2 nog1 nog2 vdd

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
