pump_levels
* ============================================================================
* pump_levels.sp                pump charge per transfer at fixed rail levels
* ============================================================================

* ----------------------------------------------------------------------------
* Rail levels
* ----------------------------------------------------------------------------
* VH is the higher of VDD and VPP, as the boosted drive supply makes it. The
* control loop steps both rails through the levels that a start-up passes.

.param vpp_level = 3.0
.param vbb_level = -1.0
.param vh_level  = {max(vdd, vpp_level)}
.param tedge     = 0.3n
.param slot      = 25n
.param period    = 100n

vvdd   vdd_src   0  {vdd}
rvdd   vdd_src   vdd       1
vvdrv  vdrv_src  0  {vdd}
rvdrv  vdrv_src  vdrv      1
vvh    vh_src    0  {vh_level}
rvh    vh_src    vh        1
vvpp   vpp_src   0  {vpp_level}
rvpp   vpp       vpp_src   1
vvbb   vbb_src   0  {vbb_level}
rvbb   vbb       vbb_src   1

* ----------------------------------------------------------------------------
* Sequencer outputs, 100 ohm and 0.3 ns edges
* ----------------------------------------------------------------------------
* Phase A runs from 0 to 25 ns and phase B from 50 to 75 ns. The drivers hold
* their plates through each dead slot, and recycling stays off.

vhi_a  hi_a_src  0  pulse(0 {vdd} 0 {tedge} {tedge} {2*slot-tedge} {period})
vlo_a  lo_a_src  0  pulse({vdd} 0 0 {tedge} {tedge} {2*slot-tedge} {period})
vph_a  ph_a_src  0  pulse(0 {vdd} 0 {tedge} {tedge} {slot-tedge} {period})
vph_b  ph_b_src  0  pulse(0 {vdd} {2*slot} {tedge} {tedge} {slot-tedge} {period})
vnph_a nph_a_src 0  pulse({vdd} 0 0 {tedge} {tedge} {slot-tedge} {period})
vnph_b nph_b_src 0  pulse({vdd} 0 {2*slot} {tedge} {tedge} {slot-tedge} {period})
rhi_a  hi_a_src  hi_a      100
rlo_a  lo_a_src  lo_a      100
rph_a  ph_a_src  ph_a      100
rph_b  ph_b_src  ph_b      100
rnph_a nph_a_src nph_a     100
rnph_b nph_b_src nph_b     100

* ----------------------------------------------------------------------------
* Plate drivers and level shifters as in the generator
* ----------------------------------------------------------------------------

xdrv_p1  hi_a  lo_a  pb1  vdrv 0  plate_driver
xdrv_p2  lo_a  hi_a  pb2  vdrv 0  plate_driver
xdrv_n1  lo_a  hi_a  nb1  vdrv 0  plate_driver wp=18 wn=6 ldn=2.5
xdrv_n2  hi_a  lo_a  nb2  vdrv 0  plate_driver wp=18 wn=6 ldn=2.5

xls_chg1 ph_b  pcg1  vdd  vh   0  level_shift_hi
xls_chg2 ph_a  pcg2  vdd  vh   0  level_shift_hi
xls_off1 nph_a pog1  vdd  vh   0  level_shift_hi
xls_off2 nph_b pog2  vdd  vh   0  level_shift_hi
xls_gnd1 ph_b  ngg1  vdd  vbb  0  level_shift_lo
xls_gnd2 ph_a  ngg2  vdd  vbb  0  level_shift_lo
xls_out1 ph_a  nog1  vdd  vbb  0  level_shift_lo
xls_out2 ph_b  nog2  vdd  vbb  0  level_shift_lo

* recycling gates held off
vprec  prec      0  0
vprecb precb     vdrv  0
vnrec  nrec      0  0
vnrecb nrecb     vdrv  0

xdut   pb1 pb2 nb1 nb2 pt1 pt2 nt1 nt2 pw1 pw2
+      pcg1 pcg2 pog1 pog2 ngg1 ngg2 nog1 nog2 prec precb nrec nrecb
+      vpp vbb vdd vdrv 0  switch_array

* gate wires as in the generator
cg_pcg1 pcg1 0 20f
cg_pcg2 pcg2 0 20f
cg_pog1 pog1 0 20f
cg_pog2 pog2 0 20f
cg_ngg1 ngg1 0 20f
cg_ngg2 ngg2 0 20f
cg_nog1 nog1 0 20f
cg_nog2 nog2 0 20f

* ----------------------------------------------------------------------------
* Charge per transfer at each level
* ----------------------------------------------------------------------------
* The first three cycles charge the top plates, and the charge is averaged
* over the six transfers of the three cycles after them. The VBB charge is
* net of the shifters that VBB supplies; the VH charge is what the four
* boosted shifters draw. The rail currents are kept for the shape of one
* transfer.

.control
set num_threads=1
option klu
save i(vvpp) i(vvbb) i(vvh)
foreach index 0 1 2 3 4
  let level_p = 1.6 + 0.4*$index
  let level_n = -0.3*$index
  alterparam vpp_level = $&level_p
  alterparam vbb_level = $&level_n
  reset
  tran 20p 600n 0 100p
  let ivpp = i(vvpp)
  let ivbb = -i(vvbb)
  let ivh  = -i(vvh)
  meas tran qvpp integ ivpp from=300n to=600n
  meas tran qvbb integ ivbb from=300n to=600n
  meas tran qvh  integ ivh  from=300n to=600n
  let q_vpp = qvpp/6*1e12
  let q_vbb = qvbb/6*1e12
  let q_vh  = qvh/6*1e12
  echo "level_vpp_$index = $&level_p"
  echo "q_vpp_pc_$index = $&q_vpp"
  echo "q_vh_pc_$index = $&q_vh"
  echo "level_vbb_$index = $&level_n"
  echo "q_vbb_pc_$index = $&q_vbb"
  set wr_singlescale
  set wr_vecnames
  wrdata transfer_{$index}.dat ivpp ivbb
end
.endc

.end
