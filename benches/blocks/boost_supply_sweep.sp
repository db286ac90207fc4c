boost_supply_sweep
* ============================================================================
* boost_supply_sweep.sp         VH hand-over with VPP swept from zero
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and VPP ramp
* ----------------------------------------------------------------------------
* Both selectors see the same 1 V/us ramp. The first keeps LOCK low, the
* second gets LOCK once VPP passes 2.5 V (2.5 us).

vdd    vdd_src   0         {vdd}
rdd1   vdd_src   vdd1      1
rdd2   vdd_src   vdd2      1
vpp    vpp_src   0         pwl(0 0  0.2u 0  3.4u 3.2  4u 3.2)
rpp1   vpp_src   vpp1      1
rpp2   vpp_src   vpp2      1

vlk1   lock1_src 0         0
rlk1   lock1_src lock1     100
vlk2   lock2_src 0         pwl(0 0  2.7u 0 2.7003u {vdd})
rlk2   lock2_src lock2     100

* ----------------------------------------------------------------------------
* Selectors and level-shifter load
* ----------------------------------------------------------------------------
* The load stands for the four level_shift_hi outputs in fast mode: 2 pC
* drawn in 2.5 ns at every 25 ns slot edge, 80 uA on average.

xbs1   lock1 vh1 vdd1 vpp1 0  boost_supply
xbs2   lock2 vh2 vdd2 vpp2 0  boost_supply
iload1 vh1       0         pulse(0 0.8m 10n 0.5n 0.5n 2n 25n)
iload2 vh2       0         pulse(0 0.8m 10n 0.5n 0.5n 2n 25n)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vpp1) v(vh1) v(vpp2) v(vh2) v(vdd1)
tran 2n 4u 0 5n

let gap1 = v(vpp1) - v(vh1)
let gap2 = v(vpp2) - v(vh2)

* hand-over, LOCK low, searched from VPP passing VDD
* VPP is below VH until it passes VDD, so the search starts there.
meas tran vs find v(vdd1) at=0.1u
meas tran tvdd when v(vpp1)=vs rise=1
meas tran tho when gap1=0.1 fall=1 from=tvdd
meas tran handover find v(vpp1) at=tho
let ho = handover
echo "handover_vpp_v = $&ho"

* gap at the lower regulation edge and at the top of the ramp
meas tran t292 when v(vpp1)=2.92 rise=1
meas tran gnl find gap1 at=t292
meas tran gl find gap2 at=t292
meas tran gnl32 find gap1 at=3.9u
meas tran gl32 find gap2 at=3.9u
echo "vh_gap_nolock_v = $&gnl"
echo "vh_gap_lock_v = $&gl"
echo "vh_gap_nolock_32_v = $&gnl32"
echo "vh_gap_lock_32_v = $&gl32"

* lowest VH while VPP rises, LOCK low, and its margin below the higher input
meas tran vhmin min v(vh1) from=0.2u to=3.4u
echo "vh_min_v = $&vhmin"
let vmax1 = (v(vdd1) + v(vpp1) + abs(v(vdd1) - v(vpp1))) / 2
let margin1 = v(vh1) - vmax1
meas tran vhmargin min margin1 from=0.2u to=3.9u
echo "vh_margin_v = $&vhmargin"

.endc

.end
