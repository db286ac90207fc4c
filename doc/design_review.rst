Design review
=============

The table keeps each finding, its fix, and the run that covers it. DR rows come from the review of the plan, SR rows from a second reading of it, R rows from the review of the first whole circuit, and L, M and S rows from readings of the logic, the model and the simulations. Figures are from ``.ci/run`` at commit 8be72b3 in a clean clone on 2026-12-22 (SIGNOFF OPEN for the generator, SIGNOFF PASS for the switch array), with the switch array extracted from its layout and every other block on its schematic, given for tt, ss_cold and ff_hot in that order, unless the row names another run. Rows marked open stand in the pending list.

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
     - startup at ss_cold: VPP settles in 0.609 us (row vpp_settle)
   * - DR-2
     - switch-gate charge pushes the recycling ratio near 0.8
     - high
     - switches sized for settling; no gate sharing; break-before-make shifters sized for the real switch loads
     - recycle at tt: ratio 0.850, switch-gate charge 5.47 pC a cycle (3.32 pC from VH, 2.16 pC from VBB) (open, see DR-12)
   * - DR-3
     - recycling switch closes while drivers drive
     - high
     - drivers float only while recycling; the recycling gate driver turns on 1.0 to 1.5 ns after the drivers release
     - plate_driver_gap, rows recycle_break_gap and recycle_make_gap: break gap 1.24, 1.53 and 1.01 ns, make gap 1.27, 1.55 and 1.07 ns
   * - DR-4
     - comparator_p loses its decision at reset
     - high
     - NOR latch, decision registered at mid dead slot
     - comparator_p_block, row cmp_p_hold: hold_ok = 1 at every corner and at the four crossed corners; regulate at ff_hot: mean VBB -1.019 V
   * - DR-5
     - top plates overshoot their rails
     - medium
     - slew-limited plates, switches close at the plate edge, switched VPP n-wells with a follower on each top plate
     - regulate: lowest VBB top plate -0.123, -0.094 and -0.146 V from VBB; VPP top plate 0.079, 0.040 and 0.122 V over its well. startup: VPP top plate 0.241, 0.231 and 0.278 V over its well
   * - DR-6
     - top plates pushed below ground or VBB at start-up
     - medium
     - recycling armed per pump after its rail first reaches target; VPP precharged to VDD; VBB drivers sized to their capacitors
     - startup: lowest VPP top plate 0.724, 0.492 and 0.775 V; lowest VBB top plate -0.235, -0.299 and -0.264 V from VBB
   * - DR-7
     - disable pulls a VBB plate below VBB
     - medium
     - park state with VBB bottoms high
     - startup after EN falls: lowest VBB top plate -0.046, +0.171 and -0.047 V from VBB
   * - DR-8
     - CI budget
     - medium
     - KLU with bypass, regulate over 1.4 us with preset rails, start-up over 2.4 us, standby by charge balance, 3 ns step limit in regulate and startup
     - whole ``.ci/run``: 119.4 CPU-minutes (user plus system), 26.9 minutes on 8 cores shared with other runs (117.3 CPU-minutes and 24.3 minutes alone, at commit d0de898), with the model bench, its planted fault and the top-level decks at reltol 3e-4 (S-1); a single regulate run at tt took 95 s at the default reltol and 120 s at 3e-4
   * - DR-9
     - standby figure depends on its window
     - medium
     - charge balance over one clear transfer of each rail
     - standby at tt: 30.4 uA, with 8.9 uA idle and the rails transferring at 394 and 413 kHz
   * - DR-10
     - divider mismatch at minimum width
     - low
     - res_xhigh_po at 1.41 um
     - regulate with 6 mismatch samples at every corner: VPP 2.961 to 3.088 V, VBB -1.064 to -0.958 V over 18 sampled runs
   * - DR-11
     - a charge switch driven from the opposite top plate stays on into the dead slot and pins its plate to VDD while recycling lifts the bottom plate
     - high
     - not used; every charge switch is driven by a level shifter
     - recycle at tt, with the charge budget per cycle in the design notes
   * - DR-12
     - the remaining remedies leave the recycling ratio above 0.75
     - high
     - budget per cycle and three recorded attempts in the design notes
     - recycle at tt: 0.849 (attempt 1, kept, 0.850 with the decks at reltol 3e-4), 0.840 (two-step VH drive, outside the 1.8 V rating), 0.878 (switches 30% narrower, no gain); the switch gates alone bound the ratio at 0.80 (open)
   * - DR-13
     - VH collapses between the selector's two conducting regions and VPP stalls
     - high
     - a comparator of VPP against VDD, with its gate one matched threshold below VDD, switches the selector at VPP = VDD
     - row vh_margin_startup: VH at most 0.085, 0.089 and 0.090 V under the higher of VDD and VPP through start-up; boost_supply_sweep at ss_cold: hand-over at 1.715 V (1.7 V) and 1.914 V (1.9 V)
   * - SR-1
     - sharing charge between antiphase gates leaves both output switches of a pump half on while recycling moves the top plates
     - high
     - gate sharing is not used; every gate is driven to its own rail
     - recycle at tt (ratio above)
   * - SR-2
     - VH selector off in regulation with slow devices at -40 C and 1.9 V, so a well diode carries the shifters' current
     - medium
     - LOCK removes the comparator's bias once VPP first reaches target, and its sense node then holds the VPP side on
     - row vh_gap_regulate, boost_supply_sweep at 1.7 and 1.9 V at every corner: VPP minus VH 0.005 to 0.006 V at 2.92 V with LOCK high
   * - SR-3
     - the 0.3 V top-plate limit had no failing row
     - medium
     - project rows on the VBB and VPP top plates in regulate and startup at every corner
     - rows vbb_plate_*, vpp_plate_* and vpp_well_*: met at every corner (figures under DR-5 to DR-7)
   * - R-1
     - start-up stalls at ss_cold: VH falls to 0.70 V and VPP sags to 1.03 V
     - high
     - threshold-matched selector (DR-13)
     - startup at ss_cold: VPP settles in 0.609 us and VBB in 0.454 us; row vh_margin_startup at every corner; without the fix the same run stalls (design notes, section 1)
   * - R-2
     - floating bottom plates kicked beyond their rails in the dead slot
     - medium
     - drivers hold through the first half of the dead slot and float only while recycling; VPP precharge; well followers
     - rows bottom_plate_*: regulate -0.030 to +0.038 V, startup -0.142 to +0.251 V, park -0.019 to +0.174 V beyond VSS and VDRV; the first cut gave -0.25 and +2.0 V in regulate and -0.61 V in startup
   * - R-3
     - recycling ratio 0.93 against 0.75
     - high
     - charge budget and three attempts (DR-12)
     - recycle at tt: 0.850 (open)
   * - R-4
     - CPU time of the whole check
     - high
     - KLU, shorter runs, 3 ns step limit in regulate and startup
     - whole ``.ci/run`` 119.4 CPU-minutes (DR-8)
   * - R-5
     - standby bench gives no figure
     - medium
     - charge balance over one clear transfer of each rail
     - standby at tt: 30.4 uA
   * - R-6
     - corner rows never ran
     - high
     - the sequencer's ``[[cell]]`` has both ``netlist`` and ``schematic``
     - every row at tt, ss_cold and ff_hot in ``.ci/run``: 37 of 38 rows met, recycle_ratio pending
   * - L-1
     - the first synchroniser stage of EN drives the asynchronous resets of the eight top-plate switch registers, so an EN edge close to the slot clock can release them from a metastable node
     - low
     - none; in reset and in the first clock after it the same registers hold every output switch open, and only the charge and ground switches differ between the two, so either resolution is a safe state
     - no run can show metastability, so the finding rests on the reset and first-clock states read from the RTL; ``sequencer_sim`` checks both states after every EN pulse (row logic_bench)
   * - L-2
     - STBY is sampled by a single register that feeds both clock-gate enables, so an STBY edge close to the rising CLK edge can reach a gate enable unresolved
     - low
     - none in the logic; the datasheet holds STBY, REC_EN and REG_OFF to change clear of the rising edge, and the sequencer's timing constraints give them 5 ns after it
     - ``sequencer_flow``: the constrained paths meet setup and hold at both corners (rows flow_setup_slack and flow_hold_slack)
   * - L-3
     - EN falling in a phase slot resets the switch registers at once, so the charge or ground switch of the transferring capacitor closes at the instant its output switch opens
     - low
     - none; the overlap lasts the difference of two shifter delays, about 1 ns, and an estimate of the current through both switches over that time puts the loss at tens of mV on VPP once for each EN fall, which the precharge and the next start-up restore
     - ``sequencer_sim`` exempts this edge and counts every other overlap as a failure (row logic_bench); EN falling in a phase is not simulated on transistors, because the startup bench drops EN on a phase-to-dead edge
   * - M-1
     - the model's pump deck, driven by sources with 13 ns plate edges, gave about 15% less charge a transfer near 3.0 V than the generator
     - medium
     - the deck drives the switch array through the real plate drivers and level shifters
     - ``model``, row model_settle: VPP settling error 0.48, 1.25 and 0.02%
   * - S-1
     - the comparators decided wrongly in 3 of 26 decisions of regulate at tt, at up to 41 mV of overdrive, and VPP climbed in bursts to 3.149 V (ripple 154.5 mV)
     - medium
     - the saved latch nodes showed the latch resolving amid step-to-step ringing at the default reltol of 1e-3, and the gear method at that reltol still erred once; every top-level deck now runs at reltol 3e-4, while the comparator block benches already ran at 1e-4
     - regulate, row vpp_ripple (stretch): 84.7, 56.1 and 88.6 mV; mean VPP 3.016, 3.010 and 3.027 V
