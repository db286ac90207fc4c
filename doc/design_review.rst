Design review
=============

The table keeps each finding on the plan, its fix, and the run that covers it. Figures are from the schematic. Rows marked open are listed in the pending list.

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
     - boost_supply_sweep at ss_cold: hand-over 3.10 V with LOCK low (open)
   * - DR-2
     - switch-gate charge pushes the recycling ratio near 0.8
     - high
     - switches sized for settling; no gate sharing
     - recycle bench prints qgate_pc; not yet read (open)
   * - DR-3
     - recycling switch closes while drivers drive
     - high
     - drivers three-state from the start of an armed dead slot; recycling at mid-slot
     - plate_driver_gap: break gap 12.0 ns, make gap 1.03 ns at ff_hot
   * - DR-4
     - comparator_p loses its decision at reset
     - high
     - NOR latch, decision registered at mid dead slot
     - comparator_p_block: hold_ok = 1 at all corners
   * - DR-5
     - top plates overshoot their rails
     - medium
     - slew-limited plates, switches close at the plate edge, switched VPP n-wells
     - regulate at tt: VBB plate -0.18 V; other corners open
   * - DR-6
     - top plates pushed below ground or VBB at start-up
     - medium
     - recycling armed per pump after its rail first reaches target
     - startup rows; not yet read (open)
   * - DR-7
     - disable pulls a VBB plate below VBB
     - medium
     - park state with VBB bottoms high
     - startup vbb_plate_park row; not yet read (open)
   * - DR-8
     - CI budget
     - medium
     - faults aimed at short benches
     - regulate about 6 CPU-minutes a run, over budget (open)
   * - DR-9
     - standby figure depends on its window
     - medium
     - window from one VPP transfer to another, five transfers of each rail
     - standby bench; not yet read (open)
   * - DR-10
     - divider mismatch at minimum width
     - low
     - res_xhigh_po at 1.41 um
     - regulate samples; not yet read (open)
   * - SR-1
     - gate sharing would turn output switches on in the dead slot
     - high
     - gate sharing is not used
     - recycle bench
   * - SR-2
     - VH selector off at slow, -40 C, 1.9 V
     - medium
     - LOCK pulls the VPP-side selector gate to VSS after the first reach
     - boost_supply_sweep at ss_cold and 1.9 V: gap 0.015 V with LOCK high
   * - SR-3
     - top-plate excursion had no failing row
     - medium
     - project rows on VBB and VPP top plates in regulate and startup
     - rows vbb_plate_* and vpp_plate_*
