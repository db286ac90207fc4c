Design review
=============

The table keeps each finding, its fix, and the run that covers it. DR rows come from the review of the plan, SR rows from a second reading of it, R rows from the reviews of the first whole circuit and of the landed generator, AR rows from the review of recycling attempt 4, CL rows from the review of the plan change for clock loss and low supply (doc/power_up_and_clock_loss.md), and L, M and S rows from readings of the logic, the model and the simulations. Figures are from ``.ci/run`` at commit ab79c8b in a clean clone with an empty HOME on 2026-12-23 (exit 0, SIGNOFF PASS for the switch array, SIGNOFF OPEN for the generator); the CL rows, and rows that name it, are from the run of commit 36d4b79 (exit 0, SIGNOFF OPEN, 88 of 90 rows met), with the switch array extracted from its layout and every other block on its schematic, given for tt, ss_cold and ff_hot in that order, unless the row names another run. Rows marked open stand in the pending list.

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
     - startup at ss_cold: VPP settles in 0.610 us (row vpp_settle)
   * - DR-2
     - switch-gate charge pushes the recycling ratio near 0.8
     - high
     - switches sized for settling; no gate sharing; break-before-make shifters sized for the real switch loads
     - recycle at tt: ratio 0.843, switch-gate charge 5.63 pC a cycle (3.45 pC from VH, 2.18 pC from VBB) (open, see DR-12)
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
     - regulate: lowest VBB top plate -0.123, -0.092 and -0.146 V from VBB; VPP top plate 0.064, 0.043 and 0.100 V over its well. startup: VPP top plate 0.212, 0.208 and 0.238 V over its well
   * - DR-6
     - top plates pushed below ground or VBB at start-up
     - medium
     - recycling armed per pump after its rail first reaches target; VPP precharged to VDD; VBB drivers sized to their capacitors
     - startup: lowest VPP top plate 0.724, 0.493 and 0.774 V; lowest VBB top plate -0.221, -0.182 and -0.255 V from VBB
   * - DR-7
     - disable pulls a VBB plate below VBB
     - medium
     - park state with VBB bottoms high
     - startup after EN falls: lowest VBB top plate -0.034, -0.079 and -0.036 V from VBB
   * - DR-8
     - CI budget
     - medium
     - KLU with bypass, regulate over 1.4 us with preset rails, start-up over 2.4 us, standby by charge balance, 3 ns step limit in regulate and startup
     - whole ``.ci/run``: 118.2 CPU-minutes (user plus system) and 24.2 minutes alone on 8 cores, with the model bench, its planted fault and the top-level decks at reltol 3e-4 (S-1); regulate runs took 140 to 207 s each (design notes, section 6)
   * - DR-9
     - standby figure depends on its window
     - medium
     - charge balance over one clear transfer of each rail
     - standby at tt: 30.4 uA, with 8.9 uA idle and the rails transferring at 394 and 413 kHz
   * - DR-10
     - divider mismatch at minimum width
     - low
     - res_xhigh_po at 1.41 um
     - regulate with 6 mismatch samples at every corner: VPP 2.943 to 3.077 V, VBB -1.073 to -0.966 V over 18 sampled runs
   * - DR-11
     - a charge switch driven from the opposite top plate stays on into the dead slot and pins its plate to VDD while recycling lifts the bottom plate
     - high
     - not used; every charge switch is driven by a level shifter
     - recycle at tt, with the charge budget per cycle in the design notes
   * - DR-12
     - the remaining remedies leave the recycling ratio above 0.75
     - high
     - budget per cycle and three recorded attempts in the design notes
     - recycle at tt: 0.849 (attempt 1, kept, 0.843 with the decks at reltol 3e-4 and the rails preset to their free-running levels), 0.840 (two-step VH drive, outside the 1.8 V rating), 0.878 (switches 30% narrower, no gain), 0.792 (attempt 4, lean shifters and VPP gate-pair sharing, outside the 1.8 V rating); records in ``doc/recycling/`` (open, out of reach)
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
     - rows bottom_plate_*: regulate -0.030 to +0.040 V, startup -0.140 to +0.247 V, park -0.020 to +0.168 V beyond VSS and VDRV; the first cut gave -0.25 and +2.0 V in regulate and -0.61 V in startup
   * - R-3
     - recycling ratio 0.93 against 0.75
     - high
     - charge budget and three attempts (DR-12)
     - recycle at tt: 0.843 (open, out of reach)
   * - R-4
     - CPU time of the whole check
     - high
     - KLU, shorter runs, 3 ns step limit in regulate and startup
     - whole ``.ci/run`` 118.2 CPU-minutes (DR-8)
   * - R-5
     - standby bench gives no figure
     - medium
     - charge balance over one clear transfer of each rail
     - standby at tt: 30.4 uA
   * - R-6
     - corner rows never ran
     - high
     - the sequencer's ``[[cell]]`` has both ``netlist`` and ``schematic``
     - every row at tt, ss_cold and ff_hot in ``.ci/run``: 47 of 50 rows met, recycle_ratio and two model crossing rows at ss_cold pending
   * - R-7
     - after a real start-up VPP regulated at 3.056 to 3.132 V at tt and up to 3.152 V at ff_hot, against 2.970 to 3.058 V in the regulate bench, because the VPP tap lagged its DC ratio (0.3866 at 0.6 us against 0.4002) with a time constant of about 3.6 us
     - high
     - speed-up capacitors ratioed with the string's own capacitance included at the mean of the cap corners, bottom plates on VPP, VREF or VSS, and a section node on the VPP string; the model takes the tap's fast ratio and time constant from the ramp bench
     - divider_ramp, rows vpp_divider_ramp and vbb_divider_ramp: tap error 100 ns after the ramp -0.020, -0.118 and +0.141% (VPP), -0.008, -0.037 and +0.031% (VBB), against -3.59, -3.81 and -3.27% for VPP before the change (design notes, section 1); startup, rows vpp_startup_high and vbb_startup_low: highest VPP after its first entry 3.057, 3.041 and 3.069 V, lowest VBB -1.059, -1.057 and -1.064 V; regulate: VPP 2.943 to 3.077 V with mismatch
   * - R-8
     - the recycle figure rested on a rail correction of 1.72 pC a cycle (15.7% of the window), and a non-positive charge with recycling would have passed
     - medium
     - rails preset to the free-running levels of this design, found by a 4 us run with recycling on and one with it off; the measurement fails when the correction exceeds 2% of a window's charge or when either charge is not positive
     - recycle at tt: 9.22 pC a cycle with recycling and 10.94 pC without, ratio 0.843, rail correction 0.83% and 0.28% of the windows; total supply charge 19.68 and 21.23 pC; tests in ``tests/test_measure.py`` fail a correction beyond 2% in either window and a zero or negative charge
   * - R-9
     - the model's agreement row counts settling in 50 ns transfers, one of which is 8 to 12% of the settling time, so it said only that both cross 2.85 V on the same transfer
     - medium
     - rows on the crossing times at 2.0, 2.5 and 2.85 V (VPP) and -0.5 and -0.85 V (VBB) within 5%, and on the highest VPP after settling within 20 mV; the model gained a square-law precharge switch, the VH reservoir on VPP, a time constant for each transfer, the divider's lag and a clock in phase with the benches
     - model, rows model_vpp_cross_2v0, 2v5 and 2v85, model_vbb_cross_0v5 and 0v85, model_vpp_max: 0.78, 1.77, 0.13, 3.19 and 0.23% and 9.0 mV at tt, 2.07, 2.83, 0.02, 0.73 and 1.08% and 12.4 mV at ff_hot; at ss_cold 2.65, 9.89, 1.00, 7.24 and 0.86% and 8.3 mV, so the 2.5 V and -0.5 V crossings stand open there; before the model changes the 2.0 V crossing was 42% off at tt
   * - R-10
     - Magic counts the MIM capacitance twice: the kit's technology file orders the MIM plane after metal4, so each unit also gets the whole metal4-over-metal3 overlap (52.4 fF), about 4% of each flying capacitor
     - medium
     - tool: stated in the design notes and the datasheet; sign-off keeps Magic's extraction, and ``make mim-check`` (outside CI) extracts with a corrected copy of the technology file and reruns the pump and startup benches at ss_cold on it
     - ``make mim-check`` in the work tree on 2026-12-23: VPP pump current 191.6 against 190.8 uA, vpp_settle 0.609 against 0.613 us, vbb_settle 0.454 against 0.456 us (Magic against corrected, design notes section 8)
   * - R-11
     - ``make sim`` failed on a fresh clone, because the GDS of the switch array was not one of its prerequisites
     - high
     - ``make`` builds the sequencer netlist and the GDS; ``sim``, ``check`` and every other target that runs a bench depend on what it simulates and on ``make setup``, which installs the Python packages that the scripts import
     - a fresh clone of commit ab79c8b with an empty HOME: ``make sim`` exited 0, building the sequencer netlist and the GDS before its regulate run, and wrote ``doc/regulate_tt.png``; ``.ci/run``, which calls ``make check``, in another fresh clone as in the header
   * - R-12
     - vbb_plate_startup passed by 1.3 mV at ss_cold and vpp_well_startup by 22 mV at ff_hot, both at the first transfer after enable
     - medium
     - the VBB drivers' pull-down turns on about 0.5 ns later, so the VBB output switch, slowest with VBB near ground, closes before its plate falls; the VPP well followers are 12 um instead of 8 um
     - startup, rows vbb_plate_startup, vpp_well_startup and bottom_plate_high_startup: -0.221, -0.182 and -0.255 V, 0.212, 0.208 and 0.238 V, 0.247, 0.246 and 0.245 V; every other excursion row lies further inside its limit
   * - R-13
     - regulate at ss, 1.7 V, 85 C with res and cap high ended in a poly-resistor range error during the operating-point search, so no top-level deck ran at that crossing
     - high
     - every top-level deck and the model's start-up deck give each divider node a nodeset at its DC level for the preset rails; ``make crossings`` runs regulate and startup at the four crossed corners
     - ``make crossings`` of 2026-12-23 at commit 95ce3bd: 40 runs, regulate and startup at every crossed corner gave their figures (design notes, section 5); regulate at ss_cold with ``--at temp=85``: VPP 2.977 to 3.034 V, VBB -1.053 to -0.982 V
   * - R-14
     - a parked VBB floats above ground, so later starts take a VBB top plate below -0.3 V; static supply-monitor hysteresis is 25 mV
     - medium
     - not fixed; stated
     - outside CI, transistors: -0.85 V at ss_cold (design notes, section 9); open
   * - AR-1
     - recycling attempt 4: the gate-pair share, made only from the two enables, would run with REC_EN low too, so its saving would land in both halves of the comparison and move the ratio from 0.797 to 0.785 only
     - high
     - the share cells are gated by REC_EN, which switches off gate-charge recovery with the plate share
     - recycle at tt with attempt 4 (``doc/recycling/attempt_4.md``): 7.764 pC with recycling, 9.802 pC without, ratio 0.792 (not kept)
   * - AR-2
     - attempt 4: one pulse driving both the shifters' HOLD and the pass device's own 0..VH shifter would restart the final devices while the pass device is still on, a crowbar from VH of about 0.9 pC a cycle at tt
     - high
     - sensed interlocks: the pass device closes only once both final gates are sensed off, and HOLD is released only once the pass gate is sensed at ground; a block bench holds both gaps
     - gate_share_gap with attempt 4: break and make gaps 2.10 / 1.42, 3.08 / 2.04 and 1.58 / 1.08 ns (not kept)
   * - AR-3
     - attempt 4: a trigger on "one enable falls and the other rises" also matches the phase-slot edge of the same pair, where pog1 would be shared down to about 1 V while PB1 swings at the first phase of start-up
     - medium
     - the window fires only when the charge enable falls and the output enable rises, never on a single edge or on the reset release
     - gate_share_gap with attempt 4: the highest stray pass gate over the reset release, the phase slots and REC_EN low is 0.012 V at every corner (not kept)
   * - AR-4
     - attempt 4: EN falling inside the share window would close a charge switch while the leaving output switch is held at 1.7 to 2.2 V, about 0.85 mA from VPP for 4 to 5 ns at ff_hot
     - low
     - the window is cleared at once by the switch reset, so both lines drive to VH together
     - startup with attempt 4, EN falling on a phase-to-dead edge: park rows met at every corner (not kept); EN falling inside the window itself was not simulated
   * - AR-5
     - attempt 4: HOLD and FREE ports on level_shift_hi break every existing five-port instance, including the recycle deck's gate-charge companion, the pump deck of the model and the context of a planted fault
     - low
     - every instance updated, the share cells added to the companion, the fault patch rebased
     - ``git apply --check`` of the rebased patch; the patched fault was not run (not kept)
   * - CL-1
     - with VREF missing, late or following VDD, a divider-against-VREF supply detector reports a valid supply at about 1.0 to 1.3 V, and the pumps would run at a supply too low to switch them cleanly
     - high
     - supply_monitor ANDs the VREF comparator with a detector built on transistor thresholds alone; the datasheet asks for VREF before VDD reaches 1.55 V
     - supply_monitor_block, rows trip_novref and trip_tracking: VDD_OK rises at 1.25 to 1.52 V with VREF at 0 and with VREF at two thirds of VDD; rising threshold 1.635 to 1.656 V with VREF present (row vdd_rise, six mismatch samples)
   * - CL-2
     - a park decided 2 to 4 ns after a VBB phase edge sees GATES_OFF still high from the dead slot and closes the ground switch while the output gate is swinging on
     - medium
     - gate_sense reports only in park, after its own enable delay, and only with all four output gates within one thick-oxide threshold of their off levels
     - gate_sense_block, rows gate_sense_delay, gate_sense_vpp_level and gate_sense_vbb_level: 15.96 ns, 1.014 V and 0.695 V at worst; clock_stop, row vbb_switch_overlap: 0 ns with EN falling 2 ns into a VBB transfer
   * - CL-3
     - no bench parked asynchronously during a transfer, and the order of driver stop and switch opening was unstated
     - medium
     - clock_stop drops EN 2 ns into the first phase slot after a restart, which always runs a VBB transfer; the plan change states the order
     - clock_stop, row en_fall_transfer 1 at every corner, row vbb_switch_overlap 0 ns, excursion rows below
   * - CL-4
     - with a falling threshold down to 1.45 V the pumps would run in a band that no bench covers
     - medium
     - falling threshold held at 1.55 V or above (hysteresis 30 mV or more); the band from 1.55 to 1.7 V is outside the specification and not simulated
     - supply_monitor_block, row vdd_fall: 1.574 V at worst with mismatch
   * - CL-5
     - VDD ripple above the hysteresis, or a runt on CLK_OK or VDD_OK, could chatter the park or clear the synchroniser only in part
     - medium
     - three-stage synchroniser, so any release waits three slot clocks; both monitors end in hysteresis; the supply monitor rejects 20 mV of ripple on a 10 us ramp
     - supply_monitor_block, row monitor_chatter 0; clock_monitor_block, row clk_false_trips 0; sequencer_sim (row logic_reset): parks and releases at 8 offsets in every slot, no unknown output
   * - CL-6
     - a long park followed by a power-down leaves the VBB capacitors charged, so a collapsing VDRV pulls their top plates below VBB
     - medium
     - not fixed: the park keeps the VBB bottom plates high, as the plan's Disable section asks; a power-down is outside the ramps of the specification
     - not simulated; open as a finding
   * - CL-7
     - the new benches add about 30 CPU-minutes to CI
     - medium
     - the stops last only what each case needs, one 2.5 us clock_stop run holds both stops and the EN fall, and the supply ramp is 1 us in CI (10 us in make ramps)
     - whole .ci/run of 36d4b79: 177.6 CPU-minutes with one other simulation sharing the machine, 159.7 alone for 56e10cc; 341.0 alone for d756754 (documents changed only) on 2026-12-24; over the 130 and 150 budgets, open (pending list)
   * - CL-8
     - a pull-down that is on at any VDD is not on below its threshold, fights the pull-up when VDD_OK is high, and a hysteresis switch near the tap lacks gate drive
     - low
     - VDD_OK is a static CMOS NOR with no ratioed pull-down; small capacitors hold the detector low from zero supply; the hysteresis switch sits at the bottom of the divider with all of VDD on its gate
     - supply_monitor_block, rows vdd_ok_low and monitor_idd: VDD_OK at most 0.040 V below the trip, 1.88 uA at worst
   * - CL-9
     - a CLK stuck at mid-rail holds both timer resets partly on, so the clock monitor never parks while the sequencer sees no edge
     - low
     - a Schmitt trigger buffers CLK before the timers
     - clock_monitor_block, row clk_midrail: 1 at every corner
   * - CL-10
     - an extra CLK edge a few nanoseconds into a VBB phase slot makes a dead slot while the driver still moves its plate
     - low
     - not detected by the monitor; the datasheet requires a clock free of runt pulses and extra edges
     - none; stated as a condition of use
   * - CL-11
     - step 2 can fail (VH or VDD - VBB too low for the sense early in a ramp) and then top plates float
     - low
     - bounded and stated: VPP stays at or above VDD through the precharge, a VPP top plate falls no lower than VPP - VDRV, and VBB top plates only rise; well_park ties the VPP switch wells up from VDD through a native device while parked
     - supply_ramp with a 1 us ramp: VBB top plate -0.274 V and VPP well 0.289 V at worst (ff_hot); a 10 us ramp at ss_cold (make ramps) took a VBB top plate 0.849 V below VBB, open
   * - CL-12
     - a clock returning low releases CLK_OK about 1 ns after the rising edge that clocks the synchroniser, a correlated race
     - low
     - the synchroniser's first stage only takes the release, and the switch registers leave reset on the second
     - clock_stop: release delays 0.34 to 0.84 ns and recovery rows below; sequencer_sim row logic_reset
   * - CL-13
     - the lock counter must count comparator reports, not runs, or REG_OFF would clear LOCK; its standby time and its behaviour in regulation were unstated
     - low
     - the counter counts vpp_high and vbb_low low; four decisions are 0.2 us in fast mode and 0.8 us in standby; the sequencer bench saw at most two in a row in regulation
     - sequencer_sim: a forced false report at start-up clears LOCK after 4 decisions and the rails settle 0.508 us after EN; REG_OFF with the rail beyond target keeps LOCK high
   * - CL-14
     - 40 ns is 2.7 times the longest clock level, not three; the timeout at lower supply and the monitors' current were unstated
     - low
     - ratio corrected in the plan change; the park delay is given at 1.55 V too; the monitors' current is counted in idd_fast and idd_standby
     - clock_monitor_block: park delay 50.6 to 80.2 ns (rows park_delay_low and park_delay_high); 93.4 and 95.9 ns at tt and 1.55 V (run outside CI); standby at tt 33.52 uA
   * - L-1
     - the first synchroniser stage of EN drives the asynchronous resets of the eight top-plate switch registers, so an EN edge close to the slot clock can release them from a metastable node
     - low
     - the synchroniser has three stages since the park on clock loss and low supply, and the switch registers leave reset on the second, so the first stage alone takes a release close to an edge (CL-12)
     - no run can show metastability; ``sequencer_sim`` checks the reset and first-clock states after every park and release (row logic_reset)
   * - L-2
     - STBY is sampled by a single register that feeds both clock-gate enables, so an STBY edge close to the rising CLK edge can reach a gate enable unresolved
     - low
     - none in the logic; the datasheet holds STBY, REC_EN and REG_OFF to change clear of the rising edge, and the sequencer's timing constraints give them 5 ns after it
     - ``sequencer_flow``: the constrained paths meet setup and hold at both corners (rows flow_setup_slack and flow_hold_slack)
   * - L-3
     - EN falling in a phase slot resets the switch registers at once, so the charge or ground switch of the transferring capacitor closes at the instant its output switch opens
     - low
     - the park is entered in two steps: every switch opens at once, and the charge and ground switches close only when gate_sense reports the output gates off, after its own enable delay (CL-2, CL-3)
     - clock_stop drops EN 2 ns into a VBB transfer at every corner: row vbb_switch_overlap 0 ns; ``sequencer_sim`` checks the two steps after every park (row logic_bench)
   * - M-1
     - the model's pump deck, driven by sources with 13 ns plate edges, gave about 15% less charge a transfer near 3.0 V than the generator
     - medium
     - the deck drives the switch array through the real plate drivers and level shifters
     - ``model``, row model_settle: VPP settling error 0.13, 1.00 and 0.36%
   * - S-1
     - the comparators decided wrongly in 3 of 26 decisions of regulate at tt, at up to 41 mV of overdrive, and VPP climbed in bursts to 3.149 V (ripple 154.5 mV)
     - medium
     - the saved latch nodes showed the latch resolving amid step-to-step ringing at the default reltol of 1e-3, and the gear method at that reltol still erred once; every top-level deck now runs at reltol 3e-4, while the comparator block benches already ran at 1e-4
     - regulate, row vpp_ripple (stretch): 84.7, 65.1 and 88.3 mV; mean VPP 3.018, 3.008 and 3.026 V
