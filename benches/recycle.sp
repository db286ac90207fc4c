whalepump recycle: free running, no load, recycling on then off
* ============================================================================
* recycle.sp                    plate-driver charge with and without recycling
* ============================================================================

.param iload=0
.include benches/bench_common.inc

* REG_OFF runs every phase; REC_EN falls at 0.9 us
Ven     en_src     0  pwl(0 0 40n 0 40.3n {vdd})
Ren     en_src     en       100
Vstby   stby_src   0  0
Rstby   stby_src   stby     100
Vrec    rec_src    0  pwl(0 {vdd} 0.9u {vdd} 0.9003u 0)
Rrec    rec_src    rec_en   100
Vregoff regoff_src 0  {vdd}
Rregoff regoff_src reg_off  100

* ----------------------------------------------------------------------------
* Gate-charge companion
* ----------------------------------------------------------------------------
* A second set of the level shifters and the switch array, driven in the
* free-running pattern, with VH and the VBB-side shifter supply fed from their
* own sources at the free-running rail levels. Their charge per cycle is the
* switch-gate charge that the pumps must refill from VDRV.
Vqvh    qvh    0  3.515
Vqvbbg  qvbbg  0  -1.722
Vqvpp   qvpp   0  3.515
Vqvbb   qvbb   0  -1.722
Vqmid   qmid   0  {vdd/2}
Vqvdd   qvdd   0  {vdd}

Vq_off1 q_off1_src 0 pulse({vdd} 0 100n 0.3n 0.3n 24.7n 100n)
Vq_off2 q_off2_src 0 pulse({vdd} 0 150n 0.3n 0.3n 24.7n 100n)
Vq_chg1 q_chg1_src 0 pulse(0 {vdd} 150n 0.3n 0.3n 24.7n 100n)
Vq_chg2 q_chg2_src 0 pulse(0 {vdd} 100n 0.3n 0.3n 24.7n 100n)
Vq_out1 q_out1_src 0 pulse(0 {vdd} 100n 0.3n 0.3n 24.7n 100n)
Vq_out2 q_out2_src 0 pulse(0 {vdd} 150n 0.3n 0.3n 24.7n 100n)
Vq_gnd1 q_gnd1_src 0 pulse(0 {vdd} 150n 0.3n 0.3n 24.7n 100n)
Vq_gnd2 q_gnd2_src 0 pulse(0 {vdd} 100n 0.3n 0.3n 24.7n 100n)

Rq_off1 q_off1_src q_off1 100
Rq_off2 q_off2_src q_off2 100
Rq_chg1 q_chg1_src q_chg1 100
Rq_chg2 q_chg2_src q_chg2 100
Rq_out1 q_out1_src q_out1 100
Rq_out2 q_out2_src q_out2 100
Rq_gnd1 q_gnd1_src q_gnd1 100
Rq_gnd2 q_gnd2_src q_gnd2 100

Xq_chg1 q_chg1 qpcg1 qvdd qvh 0 level_shift_hi
Xq_chg2 q_chg2 qpcg2 qvdd qvh 0 level_shift_hi
Xq_off1 q_off1 qpog1 qvdd qvh 0 level_shift_hi
Xq_off2 q_off2 qpog2 qvdd qvh 0 level_shift_hi
Xq_gnd1 q_gnd1 qngg1 qvdd qvbbg 0 level_shift_lo
Xq_gnd2 q_gnd2 qngg2 qvdd qvbbg 0 level_shift_lo
Xq_out1 q_out1 qnog1 qvdd qvbbg 0 level_shift_lo
Xq_out2 q_out2 qnog2 qvdd qvbbg 0 level_shift_lo

Xq_core qmid qmid qmid qmid qpt1 qpt2 qnt1 qnt2 qpw1 qpw2
+ qpcg1 qpcg2 qpog1 qpog2 qngg1 qngg2 qnog1 qnog2 0 qvdd 0 qvdd
+ qvpp qvbb qvdd qvdd 0 switch_array

* Rails at their free-running levels with recycling, from a 4 us run of this
* design whose charge per cycle had settled to within 0.1%. A preset away
* from them leaves charge on the rails that the measurement must take out,
* and it fails beyond 2% of a window's charge.
.ic v(vpp)=3.515 v(vbb)=-1.722 v(xdut.vh)=3.515

* divider strings at their DC levels for the preset rails
* From a zero guess the operating-point search can drive a res_xhigh_po body
* out of range, which voids the run.
.nodeset v(xdut.xdiv_p.nu1)=3.2807 v(xdut.xdiv_p.nu2)=3.0463
+ v(xdut.xdiv_p.nu3)=2.8120 v(xdut.xdiv_p.nu4)=2.5777
+ v(xdut.xdiv_p.nu5)=2.3433 v(xdut.xdiv_p.nu6)=2.1090
+ v(xdut.xdiv_p.nu7)=1.8747 v(xdut.xdiv_p.nu8)=1.6403 v(xdut.fb_p)=1.4060
+ v(xdut.xdiv_p.nl1)=1.1717 v(xdut.xdiv_p.nl2)=0.9373
+ v(xdut.xdiv_p.nl3)=0.7030 v(xdut.xdiv_p.nl4)=0.4687
+ v(xdut.xdiv_p.nl5)=0.2343
.nodeset v(xdut.xdiv_n.nu1)=0.9344 v(xdut.xdiv_n.nu2)=0.6687
+ v(xdut.xdiv_n.nu3)=0.4031 v(xdut.xdiv_n.nu4)=0.1375
+ v(xdut.xdiv_n.nu5)=-0.1282 v(xdut.fb_n)=-0.3938 v(xdut.xdiv_n.nl1)=-0.6595
+ v(xdut.xdiv_n.nl2)=-0.9251 v(xdut.xdiv_n.nl3)=-1.1907
+ v(xdut.xdiv_n.nl4)=-1.4564

.control
set num_threads=1
save vpp vbb i(vvdrv) i(vvdd) i(vqvh) i(vqvbbg)
* At the default reltol of 1e-3 the comparator latches resolved the wrong
* way in 3 of 26 decisions of regulate at tt, with up to 40 mV of overdrive.
option klu bypass=1 reltol=3e-4
tran 2n 1.6u

* switch-gate charge per cycle over five cycles of the companion
meas tran qvh_total integ i(vqvh) from=0.3u to=0.8u
meas tran qvbb_total integ i(vqvbbg) from=0.3u to=0.8u
let qgate_vh = -qvh_total / 5 * 1e12
let qgate_vbb = qvbb_total / 5 * 1e12
let qgate = qgate_vh + qgate_vbb
echo "qgate_vh_pc = $&qgate_vh"
echo "qgate_vbb_pc = $&qgate_vbb"
echo "qgate_pc = $&qgate"

let idrv = -i(vvdrv)
let isupply = -(i(vvdd) + i(vvdrv))
set wr_singlescale
set wr_vecnames
wrdata recycle.dat idrv isupply vpp vbb
.endc
.end
