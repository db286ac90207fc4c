level_shift_charge
* ============================================================================
* level_shift_charge.sp         shifter charge per cycle into real switch gates
* ============================================================================

* ----------------------------------------------------------------------------
* Rail levels
* ----------------------------------------------------------------------------

.param vhigh = 3.0
.param vlow  = -1.0

vpp    vpp       0         {vhigh}
vnn    vnn       0         {vlow}
vsw    vsw       0         {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Every shifter has its own supplies so that its charge can be read. Shifters
* 1 to 4 run at the regulated rails, 5 to 8 at the start-up rails.

vdd1   vdd1_src  0         {vdd}
rdd1   vdd1_src  vdd1      1
vdd2   vdd2_src  0         {vdd}
rdd2   vdd2_src  vdd2      1
vdd3   vdd3_src  0         {vdd}
rdd3   vdd3_src  vdd3      1
vdd4   vdd4_src  0         {vdd}
rdd4   vdd4_src  vdd4      1
vdd5   vdd5_src  0         {vdd}
rdd5   vdd5_src  vdd5      1
vdd6   vdd6_src  0         {vdd}
rdd6   vdd6_src  vdd6      1
vdd7   vdd7_src  0         {vdd}
rdd7   vdd7_src  vdd7      1
vdd8   vdd8_src  0         {vdd}
rdd8   vdd8_src  vdd8      1

vh1    vh1_src   0         {vhigh}
rh1    vh1_src   vh1       1
vh2    vh2_src   0         {vhigh}
rh2    vh2_src   vh2       1
vb3    vb3_src   0         {vlow}
rb3    vb3_src   vbb3      1
vb4    vb4_src   0         {vlow}
rb4    vb4_src   vbb4      1
vh5    vh5_src   0         {vdd}
rh5    vh5_src   vh5       1
vh6    vh6_src   0         {vdd}
rh6    vh6_src   vh6       1
vb7    vb7_src   0         0
rb7    vb7_src   vbb7      1
vb8    vb8_src   0         0
rb8    vb8_src   vbb8      1

* ----------------------------------------------------------------------------
* Input, 10 MHz
* ----------------------------------------------------------------------------

vin    in_src    0         pulse(0 {vdd} 5n 0.3n 0.3n 49.7n 100n)
rin1   in_src    in1       100
rin2   in_src    in2       100
rin3   in_src    in3       100
rin4   in_src    in4       100
rin5   in_src    in5       100
rin6   in_src    in6       100
rin7   in_src    in7       100
rin8   in_src    in8       100

* ----------------------------------------------------------------------------
* Shifters
* ----------------------------------------------------------------------------
* The zero-volt sources read the charge that each gate line takes.

xhi1   in1  out1  vdd1 vh1  0   level_shift_hi
xhi2   in2  out2  vdd2 vh2  0   level_shift_hi
xlo3   in3  out3  vdd3 vbb3 0   level_shift_lo
xlo4   in4  out4  vdd4 vbb4 0   level_shift_lo
xhi5   in5  out5  vdd5 vh5  0   level_shift_hi
xhi6   in6  out6  vdd6 vh6  0   level_shift_hi
xlo7   in7  out7  vdd7 vbb7 0   level_shift_lo
xlo8   in8  out8  vdd8 vbb8 0   level_shift_lo

vg1    out1      gate1     0
vg2    out2      gate2     0
vg3    out3      gate3     0
vg4    out4      gate4     0

* ----------------------------------------------------------------------------
* Switch loads, regulated rails
* ----------------------------------------------------------------------------
* Each switch sits at the levels it holds when its gate moves: the charge
* switch with its top plate at VDD, the VPP output switch with top plate and
* well at VPP, the ground switch with its top plate at ground and the VBB
* output switch with its top plate at VBB.

xmc11  vsw   gate1 vsw   0     sky130_fd_pr__nfet_05v0_nvt  w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc12  vsw   gate1 vsw   0     sky130_fd_pr__nfet_05v0_nvt  w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6
cw1    gate1     0         20f

xmo11  vpp   gate2 vpp   vpp   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmo12  vpp   gate2 vpp   vpp   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
cw2    gate2     0         20f

xmg11  0     gate3 0     vnn   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmg12  0     gate3 0     vnn   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
cw3    gate3     0         20f

xmn11  vnn   gate4 vnn   vnn   sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmn12  vnn   gate4 vnn   vnn   sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
cw4    gate4     0         20f

* ----------------------------------------------------------------------------
* Switch loads, start-up rails
* ----------------------------------------------------------------------------
* VH at VDD and VBB at ground, with VPP and the top plates at the same levels.

xmc51  vsw   out5  vsw   0     sky130_fd_pr__nfet_05v0_nvt  w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmc52  vsw   out5  vsw   0     sky130_fd_pr__nfet_05v0_nvt  w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6
cw5    out5      0         20f

xmo61  vsw   out6  vsw   vsw   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmo62  vsw   out6  vsw   vsw   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
cw6    out6      0         20f

xmg71  0     out7  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmg72  0     out7  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
cw7    out7      0         20f

xmn81  0     out8  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmn82  0     out8  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
cw8    out8      0         20f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The second cycle (100 to 200 ns) is measured. Charge is what each supply
* gives over that cycle (VBB: what it takes). Delays run from the input at
* half VDD to the output at half its own swing, and settling to within 10% of
* the swing from the final rail. Idle current is the largest supply current
* averaged over 3 ns, 20 ns after either input edge.

.control
set num_threads=1
option klu
save v(in1) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8)
+ i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8)
+ i(vh1) i(vh2) i(vb3) i(vb4) i(vh5) i(vh6) i(vb7) i(vb8)
+ i(vg1) i(vg2) i(vg3) i(vg4) v(vdd1_src) v(vh1_src) v(vb3_src)
tran 5p 205n 0 20p

meas tran vs   find v(vdd1_src) at=1n
meas tran vhr  find v(vh1_src) at=1n
meas tran vbr  find v(vb3_src) at=1n

* charge per cycle
meas tran qh1  integ i(vh1)  from=100n to=200n
meas tran qh2  integ i(vh2)  from=100n to=200n
meas tran qb3  integ i(vb3)  from=100n to=200n
meas tran qb4  integ i(vb4)  from=100n to=200n
meas tran qd1  integ i(vdd1) from=100n to=200n
meas tran qd2  integ i(vdd2) from=100n to=200n
meas tran qd3  integ i(vdd3) from=100n to=200n
meas tran qd4  integ i(vdd4) from=100n to=200n
meas tran qg1  integ i(vg1)  from=100n to=150n
meas tran qg2  integ i(vg2)  from=100n to=150n
meas tran qg3  integ i(vg3)  from=100n to=150n
meas tran qg4  integ i(vg4)  from=100n to=150n
let q_vh_chg   = -qh1*1e12
let q_vh_out   = -qh2*1e12
let q_vbb_gnd  = qb3*1e12
let q_vbb_out  = qb4*1e12
let q_vdd_chg  = -qd1*1e12
let q_vdd_pout = -qd2*1e12
let q_vdd_gnd  = -qd3*1e12
let q_vdd_nout = -qd4*1e12
let q_gate_chg  = qg1*1e12
let q_gate_pout = qg2*1e12
let q_gate_gnd  = qg3*1e12
let q_gate_nout = qg4*1e12
echo "q_vh_chg_pc = $&q_vh_chg"
echo "q_vh_out_pc = $&q_vh_out"
echo "q_vbb_gnd_pc = $&q_vbb_gnd"
echo "q_vbb_out_pc = $&q_vbb_out"
echo "q_vdd_chg_pc = $&q_vdd_chg"
echo "q_vdd_pout_pc = $&q_vdd_pout"
echo "q_vdd_gnd_pc = $&q_vdd_gnd"
echo "q_vdd_nout_pc = $&q_vdd_nout"
echo "q_gate_chg_pc = $&q_gate_chg"
echo "q_gate_pout_pc = $&q_gate_pout"
echo "q_gate_gnd_pc = $&q_gate_gnd"
echo "q_gate_nout_pc = $&q_gate_nout"
let q_vh_sum  = q_vh_chg + q_vh_out
let q_vbb_sum = q_vbb_gnd + q_vbb_out
echo "q_vh_pair_pc = $&q_vh_sum"
echo "q_vbb_pair_pc = $&q_vbb_sum"

* delays and settling
meas tran tir  when v(in1)=0.5*vs rise=2
meas tran tif  when v(in1)=0.5*vs fall=2
let hmid = 0.5*vhr
let smid = 0.5*vs
let lmid = 0.5*(vs + vbr)
let lsmid = 0.5*vs
meas tran r1   when v(out1)=hmid  rise=2
meas tran f1   when v(out1)=hmid  fall=2
meas tran r2   when v(out2)=hmid  rise=2
meas tran f2   when v(out2)=hmid  fall=2
meas tran r3   when v(out3)=lmid  rise=2
meas tran f3   when v(out3)=lmid  fall=2
meas tran r4   when v(out4)=lmid  rise=2
meas tran f4   when v(out4)=lmid  fall=2
meas tran r5   when v(out5)=smid  rise=2
meas tran f5   when v(out5)=smid  fall=2
meas tran r6   when v(out6)=smid  rise=2
meas tran f6   when v(out6)=smid  fall=2
meas tran r7   when v(out7)=lsmid rise=2
meas tran f7   when v(out7)=lsmid fall=2
meas tran r8   when v(out8)=lsmid rise=2
meas tran f8   when v(out8)=lsmid fall=2
let d_chg_r   = (r1 - tir)*1e9
let d_chg_f   = (f1 - tif)*1e9
let d_pout_r  = (r2 - tir)*1e9
let d_pout_f  = (f2 - tif)*1e9
let d_gnd_r   = (r3 - tir)*1e9
let d_gnd_f   = (f3 - tif)*1e9
let d_nout_r  = (r4 - tir)*1e9
let d_nout_f  = (f4 - tif)*1e9
let d_chg_sr  = (r5 - tir)*1e9
let d_chg_sf  = (f5 - tif)*1e9
let d_pout_sr = (r6 - tir)*1e9
let d_pout_sf = (f6 - tif)*1e9
let d_gnd_sr  = (r7 - tir)*1e9
let d_gnd_sf  = (f7 - tif)*1e9
let d_nout_sr = (r8 - tir)*1e9
let d_nout_sf = (f8 - tif)*1e9
echo "hi_chg_rise_ns = $&d_chg_r"
echo "hi_chg_fall_ns = $&d_chg_f"
echo "hi_out_rise_ns = $&d_pout_r"
echo "hi_out_fall_ns = $&d_pout_f"
echo "lo_gnd_rise_ns = $&d_gnd_r"
echo "lo_gnd_fall_ns = $&d_gnd_f"
echo "lo_out_rise_ns = $&d_nout_r"
echo "lo_out_fall_ns = $&d_nout_f"
echo "hi_chg_vdd_rise_ns = $&d_chg_sr"
echo "hi_chg_vdd_fall_ns = $&d_chg_sf"
echo "hi_out_vdd_rise_ns = $&d_pout_sr"
echo "hi_out_vdd_fall_ns = $&d_pout_sf"
echo "lo_gnd_0_rise_ns = $&d_gnd_sr"
echo "lo_gnd_0_fall_ns = $&d_gnd_sf"
echo "lo_out_0_rise_ns = $&d_nout_sr"
echo "lo_out_0_fall_ns = $&d_nout_sf"
let hid = max(max(max(d_chg_r, d_chg_f), max(d_pout_r, d_pout_f)), max(max(d_chg_sr, d_chg_sf), max(d_pout_sr, d_pout_sf)))
let lod = max(max(max(d_gnd_r, d_gnd_f), max(d_nout_r, d_nout_f)), max(max(d_gnd_sr, d_gnd_sf), max(d_nout_sr, d_nout_sf)))
echo "hi_delay_ns = $&hid"
echo "lo_delay_ns = $&lod"

let hs_hi = vhr - 0.1*vhr
let hs_lo = 0.1*vhr
let ls_hi = vs - 0.1*(vs - vbr)
let ls_lo = vbr + 0.1*(vs - vbr)
meas tran s1r  when v(out1)=hs_hi rise=2
meas tran s1f  when v(out1)=hs_lo fall=2
meas tran s2r  when v(out2)=hs_hi rise=2
meas tran s2f  when v(out2)=hs_lo fall=2
meas tran s3r  when v(out3)=ls_hi rise=2
meas tran s3f  when v(out3)=ls_lo fall=2
meas tran s4r  when v(out4)=ls_hi rise=2
meas tran s4f  when v(out4)=ls_lo fall=2
let hset = max(max(s1r - tir, s1f - tif), max(s2r - tir, s2f - tif))*1e9
let lset = max(max(s3r - tir, s3f - tif), max(s4r - tir, s4f - tif))*1e9
echo "hi_settle_ns = $&hset"
echo "lo_settle_ns = $&lset"

* swing, worst distance from either rail
meas tran h1 find v(out1) at=150n
meas tran h2 find v(out2) at=150n
meas tran h3 find v(out3) at=150n
meas tran h4 find v(out4) at=150n
meas tran h5 find v(out5) at=150n
meas tran h6 find v(out6) at=150n
meas tran h7 find v(out7) at=150n
meas tran h8 find v(out8) at=150n
meas tran l1 find v(out1) at=200n
meas tran l2 find v(out2) at=200n
meas tran l3 find v(out3) at=200n
meas tran l4 find v(out4) at=200n
meas tran l5 find v(out5) at=200n
meas tran l6 find v(out6) at=200n
meas tran l7 find v(out7) at=200n
meas tran l8 find v(out8) at=200n
let hsw = max(max(max(vhr - h1, vhr - h2), max(vs - h5, vs - h6)), max(max(abs(l1), abs(l2)), max(abs(l5), abs(l6))))*1e3
let lsw = max(max(max(vs - h3, vs - h4), max(vs - h7, vs - h8)), max(max(l3 - vbr, l4 - vbr), max(abs(l7), abs(l8))))*1e3
echo "hi_swing_error_mv = $&hsw"
echo "lo_swing_error_mv = $&lsw"

* idle current, output high then output low
let hia = 0
let loa = 0
meas tran a1  avg i(vh1)    from=125n to=128n
meas tran a2  avg i(vh2)    from=125n to=128n
meas tran a5  avg i(vh5)    from=125n to=128n
meas tran a6  avg i(vh6)    from=125n to=128n
meas tran b1  avg i(vdd1)   from=125n to=128n
meas tran b2  avg i(vdd2)   from=125n to=128n
meas tran b5  avg i(vdd5)   from=125n to=128n
meas tran b6  avg i(vdd6)   from=125n to=128n
let hia = max(hia, max(max(max(abs(a1), abs(a2)), max(abs(a5), abs(a6))), max(max(abs(b1), abs(b2)), max(abs(b5), abs(b6)))))
meas tran c3  avg i(vb3)    from=125n to=128n
meas tran c4  avg i(vb4)    from=125n to=128n
meas tran c7  avg i(vb7)    from=125n to=128n
meas tran c8  avg i(vb8)    from=125n to=128n
meas tran e3  avg i(vdd3)   from=125n to=128n
meas tran e4  avg i(vdd4)   from=125n to=128n
meas tran e7  avg i(vdd7)   from=125n to=128n
meas tran e8  avg i(vdd8)   from=125n to=128n
let loa = max(loa, max(max(max(abs(c3), abs(c4)), max(abs(c7), abs(c8))), max(max(abs(e3), abs(e4)), max(abs(e7), abs(e8)))))

meas tran a1  avg i(vh1)    from=175n to=178n
meas tran a2  avg i(vh2)    from=175n to=178n
meas tran a5  avg i(vh5)    from=175n to=178n
meas tran a6  avg i(vh6)    from=175n to=178n
meas tran b1  avg i(vdd1)   from=175n to=178n
meas tran b2  avg i(vdd2)   from=175n to=178n
meas tran b5  avg i(vdd5)   from=175n to=178n
meas tran b6  avg i(vdd6)   from=175n to=178n
let hia = max(hia, max(max(max(abs(a1), abs(a2)), max(abs(a5), abs(a6))), max(max(abs(b1), abs(b2)), max(abs(b5), abs(b6)))))
meas tran c3  avg i(vb3)    from=175n to=178n
meas tran c4  avg i(vb4)    from=175n to=178n
meas tran c7  avg i(vb7)    from=175n to=178n
meas tran c8  avg i(vb8)    from=175n to=178n
meas tran e3  avg i(vdd3)   from=175n to=178n
meas tran e4  avg i(vdd4)   from=175n to=178n
meas tran e7  avg i(vdd7)   from=175n to=178n
meas tran e8  avg i(vdd8)   from=175n to=178n
let loa = max(loa, max(max(max(abs(c3), abs(c4)), max(abs(c7), abs(c8))), max(max(abs(e3), abs(e4)), max(abs(e7), abs(e8)))))
let hist = hia*1e6
let lost = loa*1e6
echo "hi_static_ua = $&hist"
echo "lo_static_ua = $&lost"
.endc

.end
