Design review
=============

The table keeps each finding on the plan, its fix, and the run that covers it. DR rows come from the review of the plan, SR rows from a second reading of it. Figures are from ``.ci/run`` in a clean clone on 2026-12-22, on the schematic, given for tt, ss_cold and ff_hot in that order, unless the row names another run. Rows marked open stand in the pending list.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure now
   * - DR-1
     - g5v0d10v5 charge switch has no overdrive at ss_cold start-up
     - high
     - native nfet_05v0_nvt charge switches
     - boost_supply_sweep at ss_cold with LOCK low: hand-over at 3.10 V (1.7 V) and 3.20 V (1.9 V); startup at ss_cold: VPP stalls near 1.08 V, because VH falls in the selector's dead zone (open)
   * - DR-2
     - switch-gate charge pushes the recycling ratio near 0.8
     - high
     - switches sized for settling; no gate sharing
     - recycle at tt: ratio 0.920, switch-gate charge 11.4 pC a cycle (7.69 pC from VH, 3.72 pC from VBB) (open)
   * - DR-3
     - recycling switch closes while drivers drive
     - high
     - drivers three-state from the start of an armed dead slot; recycling at mid-slot
     - plate_driver_gap, rows recycle_break_gap and recycle_make_gap: break gap 12.1, 12.0 and 12.2 ns, make gap 1.26, 1.54 and 1.03 ns
   * - DR-4
     - comparator_p loses its decision at reset
     - high
     - NOR latch, decision registered at mid dead slot
     - comparator_p_block, row cmp_p_hold: hold_ok = 1 at every corner; regulate at ff_hot: mean VBB -1.021 V
   * - DR-5
     - top plates overshoot their rails
     - medium
     - slew-limited plates, switches close at the plate edge, switched VPP n-wells
     - regulate: lowest VBB top plate -0.181, -0.162 and -0.217 V below VBB; VPP top plate 0.083, 0.045 and 0.163 V over its well (met). startup: VPP plate 0.565 V (tt) and 0.666 V (ff_hot) over its well (open)
   * - DR-6
     - top plates pushed below ground or VBB at start-up
     - medium
     - recycling armed per pump after its rail first reaches target
     - startup: lowest VPP top plate -0.288 V (tt) and -0.232 V (ff_hot); lowest VBB top plate -0.319 V (tt) and -0.369 V (ff_hot) below VBB; no value at ss_cold (open)
   * - DR-7
     - disable pulls a VBB plate below VBB
     - medium
     - park state with VBB bottoms high
     - startup after EN falls: -0.064 V (tt) and -0.039 V (ff_hot); no value at ss_cold, where start-up stalls (open)
   * - DR-8
     - CI budget
     - medium
     - KLU with bypass, regulate over 1.4 us with preset rails, start-up over 2.9 us, standby by charge balance
     - whole ``.ci/run``: 67.9 CPU-minutes (user plus system), 9.9 minutes on 8 cores; regulate 111 to 151 s a run, startup 223 to 234 s, from the run folders of the whole ``signoff run`` in the work tree
   * - DR-9
     - standby figure depends on its window
     - medium
     - charge balance over one clear transfer of each rail, which a window of five transfers could not give within the CPU budget
     - standby at tt: 36.8 uA, with 13.3 uA idle and both rails transferring at 452 and 447 kHz
   * - DR-10
     - divider mismatch at minimum width
     - low
     - res_xhigh_po at 1.41 um
     - regulate with 6 mismatch samples at every corner: VPP 2.951 to 3.097 V, VBB -1.073 to -0.961 V over 21 runs
   * - SR-1
     - sharing charge between antiphase gates leaves both output switches of a pump half on while recycling moves the top plates
     - high
     - gate sharing is not used; every gate is driven to its own rail
     - recycle at tt (ratio above)
   * - SR-2
     - VH selector off in regulation with slow devices at -40 C and 1.9 V, so a well diode carries the shifters' current
     - medium
     - LOCK pulls the VPP-side selector gate to VSS once VPP first reaches target
     - row vh_gap_regulate, boost_supply_sweep at 1.7 and 1.9 V at every corner: VPP minus VH 0.015 to 0.017 V at 2.92 V with LOCK high; with LOCK low it is 1.03 V at ss_cold and 1.9 V
   * - SR-3
     - the 0.3 V top-plate limit had no failing row
     - medium
     - project rows on the VBB and VPP top plates in regulate and startup at every corner
     - rows vbb_plate_*, vpp_plate_* and vpp_well_*: met in regulate, open in startup (figures under DR-5 to DR-7)
