# Design notes

## 1 Failures met and their fixes

Each failure met while designing is listed below with its cause and fix. Figures are from single-bench runs, on the schematic until the switch array was drawn and on its extraction after (every other block on its schematic).

| Block | Failure | Cause | Fix |
|---|---|---|---|
| top level | A 100 ns run took 64 s | 61 s of subcircuit and parameter expansion of about 1,700 kit transistors in the sequencer, and a 0.1 ns step limit | step limit raised to 1 ns; the expansion cost remains |
| plate_driver | make gap 0.04 ns at ff_hot | starved devices at L = 0.5 turned on too fast | starved devices at L = 2, gap 1.03 ns at ff_hot |
| plate_driver | rising edge 20.3 ns at ss_cold, 0.21 V/ns at ff_hot | PMOS current spreads 1.9 times across corners | open |
| level_shift_lo | latch lost at VBB = -1.9 V, ss_cold | input PMOS too weak against the latch NMOS | input PMOS 20 um, latch NMOS 0.5 um |
| level_shift_hi | 6.4 ns at VH = VDD | weak output PMOS | output PMOS 70 um |
| boost_supply | hand-over at 3.10 V at ss_cold with LOCK low | dead zone between the two selector PMOS | a common-gate comparator of VPP against VDD, its gate one matched threshold below VDD, switches the two sides; hand-over at VPP = VDD + 15 to 18 mV at every corner and crossing |
| comparators | random decisions near the trip point | reltol of 1e-3 is about 1 mV at 1.2 V | comparator decks use reltol 1e-4 |
| comparator_n | 30 mV offset | VREF kickback through its 1 kohm source | 5 pF MIM on INN inside the cell |
| comparators | offset sigma near 8 to 9 mV | reset overlap and low input-pair gain | delayed weak tail, sigma 3.9 and 4.3 mV |
| sign-off configuration | vpp_mean, vbb_mean and the start-up rows gave no value at ss_cold and ff_hot | the generated sequencer had only its `netlist` key, and a nominal run away from tt looks for its schematic | `schematic = "build/sequencer.spice"` beside it |
| top level | with `abstol=1e-10 chgtol=1e-13` added to KLU, VPP climbed to 3.25 V in regulate at tt while VBB still regulated | the looser tolerances upset the VPP loop; the cause was not traced then, and the row on comparator decisions below is the likely one | top-level decks kept the default tolerances and added only `klu` and `bypass=1`, until the row below |
| standby bench | no figure: a 14 us run held only 5 VPP transfers where 6 were needed, and cost about 20 CPU-minutes | with 5 uA loads each rail transfers only every 2.2 us | charge balance over one clear transfer of each rail in a 2.2 us run (section 3) |
| top-level decks, run of 56e10cc | regulate at tt (one mismatch sample), startup at tt and the model's start-up voided by "out of range for ^" | the supply monitor's res_xhigh_po divider and bias strings had no nodesets, so the operating-point search drove a poly body out of range, as it once did in the rail dividers | nodesets for both strings at their DC levels in every top-level deck (benches/supply_monitor_nodeset.inc) |
| standby bench at tt | no figure: the VPP transfer came at 1.93 us, so its window ended after the 2.2 us run | the park release waits one more clock and the monitors move the first transfers | run lengthened to 2.4 us |
| recycle bench | ratio 0.981 from 5-cycle windows against 0.931 from 10-cycle windows | the rails drift from their preset for about 1.5 us after start, and the windows counted the charge stored on them | rails preset to the free-running levels with recycling (3.457 V, -1.685 V) and the charge left on each rail taken out of its window; 13.83 pC a cycle with recycling, equal to the last cycles of a 2.5 us run with recycling on throughout |
| startup at ss_cold | VPP peaks at 1.51 V at 0.5 us, then sags to 1.09 V by 2.4 us and never enters its window | the same run with VH saved shows VH falling from 1.61 V to 0.70 V as VPP passes about 1.2 V: the VDD-side selector PMOS (gate at VPP) is off once VPP is within a threshold of VDD, and the VPP-side one waits for VPP a threshold above VDD, so the shifters drain the reservoir | selector with a threshold-matched comparator (row above); VPP settles in 0.61 us at ss_cold and VH stays within 0.09 V of the higher input |
| regulate at tt | floating bottom plates kicked to -0.25 V (pb1) and +2.0 V (pb2) in the dead slot after a transfer | the drivers three-stated on the slot edge that opened the top-plate switches, so the switch gates' charge moved the floating plates | drivers hold their plates through the first half of the dead slot and float only while the recycling switch is closed; a recycling gate driver with a 1.0 to 1.5 ns turn-on delay keeps the break gap; bottom plates within -0.03 and +0.04 V of their rails at tt |
| startup at tt | bottom plate pb1 at -0.61 V at the first transfer | the top plate, precharged to VDD, dumps into VPP at 0 V through its output switch while the driver's break-before-make leaves the bottom plate floating for about 1.3 ns | VPP is precharged to VDD through 160 um of PMOS on the selector's VDD-side gate before the first transfer; -0.10 V |
| startup at tt | a 1.5 ns delay on the output-switch turn-on, tried against the row above, raised the VPP top plate to 0.87 V over its well | with the switch still open, the driven bottom plate lifts the free capacitor pair 1.6 V in 0.4 ns | delay removed |
| startup at tt | VPP top plate 0.41 V over its switched well | during a start-up transfer the top plate sits 0.55 V above VPP (driver current times switch resistance), less than one threshold, so neither well-select PMOS conducts | an 8 um PMOS from each top plate to its well, gated with the output switch; 0.23 V |
| startup at tt | VBB top plate 0.32 V below VBB | with VBB near 0 V the output switch has only 1.8 V of gate drive, and the excursion is the driver current times that resistance | VBB drivers take two thirds of the VPP drivers' final widths, in proportion to their capacitors; -0.25 V at tt, -0.30 V at ss_cold |
| startup at tt | run void: ngspice error "out of range for ^" in a res_xhigh_po of divider_vpp | the operating point search with VPP forced to 0 V and VH free drove the resistor model out of range | `.ic` on VH (VDD) and the divider tap (0 V) |
| regulate at tt | 183 CPU-seconds at a 2 ns step limit on the extracted core | the extraction and the new shifters add devices and nodes | 3 ns step limit, 114 CPU-seconds; the same run at 5 ns gave VPP and VBB means within 15 mV and 5 mV |
| standby at tt | no figure: its only VBB transfer window ended 0.1 ns after the VPP one began | the rail presets put the second transfers of both rails too close | VPP preset 2.980 V |
| recycle, narrower-switch attempt | ratio 1.004, with 6.52 pC a cycle with recycling and 6.49 pC without | the attempt ran the switch array from its schematic, and the estimated plate loads had already left the top netlist, so nothing was left to recycle | rerun with the estimated plate loads restored in the attempt's copy (0.878, section 4) |
| switch_array layout | two 4 um fingers for each well follower gave 18 via 1 enclosure errors in the KLayout deck and 32 in Magic | the shared strap code places its end vias beyond the metal 1 stripe at that width | one 8 um finger, zero errors |
| level_shift_hi, level_shift_lo | 7.69 pC a cycle from VH and 3.72 pC from VBB at tt | 70 um output PMOS and its buffer sized for a 1 pF load on the old delay bench, and crowbar current in both output stages | break-before-make output stages sized for the real switch loads (gate-charge bench with the real switches); 3.30 and 2.21 pC |
| regulate at tt | VPP climbed in bursts to 3.149 V and its ripple reached 154.5 mV, with the comparator reporting VPP below target at 17, 32 and 41 mV of overdrive at its inputs in 3 of 26 decisions | the comparator's internal nodes, saved in a rerun, showed its latch resolving the wrong way amid step-to-step ringing of the trapezoidal rule at the default reltol of 1e-3; the gear method at that reltol still erred once in 26, so the step control, not the method, was at fault; the comparator block benches, at reltol 1e-4, decide correctly | top-level decks run at reltol 3e-4: every decision right, ripple 84.7 mV, mean VPP 3.016 V, about 25% more CPU time; 1e-4 gave the same figures at 1.9 times the time; the standby preset moved to 2.972 V to keep its transfers apart |
| model bench, pump characterisation | at tt the switch array driven by 100 ohm pulse sources with 13 ns plate edges delivered 19.9 pC a transfer into 2.8 V and 8.6 pC into 3.2 V, about 15% less near 3.0 V than a transfer of the generator's start-up | the generator's plate drivers switch a bottom plate in about 1 ns, and the slow source edges lose charge | the pump deck drives the switch array through the real plate drivers and level shifters; 23.5 and 11.6 pC, and the model's VPP settling agrees with the transistors within 1.3% at the three corners |
| divider_vpp | tap 3.59% below its DC ratio 100 ns after a 0.5 us ramp to 3.0 V at tt (3.81% at ss_cold), decaying over several microseconds, so VPP regulated at up to 3.15 V after a real start-up | the 2 : 3 MIM ratio ignored the string's own capacitance to substrate (20.5 fF a unit at tt), the comparator input and the tap wire, and two MIM bottom plates sat on the tap | capacitor splits trimmed for that loading at the mean of the two cap corners, bottom plates on VPP and VSS, and a 1.5 pF section node at the sixth upper unit; -0.118 to +0.141% over the three corners (divider_ramp) |
| divider_vbb | tap 0.59% off at tt and 0.63% at ss_cold after a ramp to -1.7 V | same cause | the 6 : 5 split trimmed by 63 fF, bottom plates on VREF and VBB; -0.037 to +0.031% |
| dividers | no MIM ratio nulls the error at every corner | the poly string's capacitance moves by 19% with the cap corner and the MIM by 12%, so their ratio moves by +6% and -8% | ratio centred on the mean of the two cap corners; the VPP tap keeps 4.9 pF against comparator kickback |
| top-level decks | regulate at ss, 1.7 V, 85 C with res and cap high voided by "out of range for ^" in a res_xhigh_po of divider_vbb | the operating-point search from a zero guess drove the poly body model out of range | every divider node has a nodeset at its DC level for the deck's preset rails |
| make crossings | regulate gave no figure at the two 1.9 V crossings with high passives | VPP transfers only every 450 ns there, so the 1.4 us run held two transfers after 0.3 us where three are needed | the crossings run a copy of the deck 1 us longer |
| level_shift_lo, recycling attempt 4 | with a smaller input PMOS the latch did not flip at VBB -1.9 V at ss_cold | the keeper NMOS has VDD - VBB of gate drive against an input PMOS with only VDD | keeper in series with a device gated by the input on its own side (L = 1.5 um); not kept, see attempt 4's record |
| level_shift_hi with gate_share, attempt 4 | make gap of the share cell -4.1 ns | the rising line's shifter pulled its PMOS gate down before HOLD arrived | HOLD follows the charge enable down in one gate once the pair is armed; not kept |
| startup at ss_cold, attempt 4 | vpp_well_startup 0.461 V, then bottom_plate_high_startup 0.349 V | the reworked VH shifter turned the output switch on 0.63 ns later at VH = VDD, and closed the charge switch 0.4 ns later at the regulated rails | PMOS gate rises first from VDD through a native device, stronger NMOS-gate pull-down and sense; 0.232 and 0.245 V; not kept |
| gate_share, attempt 4 | 1.8 V devices at 2.41 V at ff_hot, and a share window of only 0.5 ns from a starved chain | fast input edges kick weakly driven starved-inverter nodes, and the gate charge of the long devices feeds the edge | 5 V delay inverters at L = 1.6 um and 5 V buffers; still 2.05 V at ff_hot, the reason attempt 4 is not kept |
| make mim-check | signoff refused the corrected switch-array netlist under the key extracted | it holds 2603 fF of wiring capacitance, under half of Magic's 6792 fF | given under the key netlist in a configuration of its own in `signoff/variants/` (section 8) |
| recycle bench | the rail correction removed 1.72 pC a cycle (15.7%) from the charge with recycling, and a plain average of the same windows gave 0.989 against the corrected 0.850 | the rails were preset to 3.457 V and -1.685 V, the free-running levels of the first cut, while this design runs free at 3.515 V and -1.722 V, so the windows charged the rails | rails preset to the levels of a 4 us run of this design; the correction is 1.07% (on) and 0.25% (off) of each window, and the measurement fails beyond 2% |
| model bench, start-up crossings | the model reached 2.0 V 42% later than the transistors at tt, and 2.5 V 15% later | the precharge was a resistor fitted at 1 - 1/e, too slow near VDD, the model's clock rose 12.5 ns after the benches' clock, and each transfer was a step | precharge as a saturated switch with its on-resistance, clock in phase with the benches, each transfer delivered with its own time constant from the pump deck; 0.5% at 2.0 V at tt |
| model bench, start-up crossings | after the row above the model reached 2.85 V 6.8% early at tt | the 11.5 pF VH reservoir joins VPP once VPP is above VDD, and the model's rail was 200 pF | the precharge deck measures the reservoir on VPP and the model adds it above VDD; 0.4% |
| model bench at ss_cold | after the rows above the model still reached VPP 2.5 V 9.9% early and VBB -0.5 V 7.2% late, while tt and ff_hot agreed within 3.2% | not found: a pump deck held at VPP 1.93 V and VBB -0.4 V at ss_cold delivers 35.3 pC a transfer, while the start-up rises as if it delivered about 30 pC; VH stays within 25 mV of VPP there, and the first two VBB transfers from the parked state deliver about 14% more than the held deck at 0 V | open; both rows stand in the pending list |
| startup at ss_cold | the VBB top plate went 0.299 V below VBB at the first VBB transfer | with VBB near ground the output switch has only VDD of gate drive and its shifter is at its slowest; its gate had reached 1.13 V when the bottom plate had already fallen 0.28 V | the VBB drivers' pull-down turns on later (starved length 2.5 um against 2 um); -0.182 V at ss_cold, -0.221 V at tt and -0.255 V at ff_hot in startup with the followers of the next row |
| startup at ff_hot | the VPP top plate stood 0.278 V above its n-well at the first transfer | the first transfer dumps a top plate at about 2 VDD into VPP at 1.87 V, and the 8 um well follower let the well lag the plate | followers of 12 um, drawn as two 6 um fingers; 0.212, 0.208 and 0.238 V at tt, ss_cold and ff_hot in startup; a single 12 um finger shorted the well strap to the output switch's VPP strap in LVS |
| clock_monitor | a 40 um PMOS was refused with "could not find a valid modelname" | the continuous pfet models stop at L = 20.2 um | four 20 um devices in series |
| clock_monitor | a poly-resistor timer was rejected before simulation | a few-Mohm res_xhigh_po carries about 40 fF at each end, and charging it every cycle costs microamps | MOS current source |
| clock_monitor | park delay spread 52 to 115 ns over the corners | the detector tripped near 1.25 V at every corner while the current moved 1.6 times, and the MIM moved 11% with its corner | detector skewed to trip just above the NMOS threshold, so the timer swing tracks VDD - Vt as the current does; MOS capacitor; 50.6 to 80.2 ns |
| clock_monitor | 52 uA with CLK held high | a PMOS feedback on the middle node of the first NOR detector shorted VDD through the PMOS that was on | feedback removed, detector later a NAND |
| clock_monitor | release stuck at ss_cold, 46 uA, CLK_OK low | the NMOS hysteresis device overpowered the PMOS pull-up stack at ss_cold | weakened, then the topology changed |
| clock_monitor | CLK_OK up to 1.9 V during a power-up at ff_hot | the charging timers started at 0 V, which read as running, and the long PMOS channels dragged them below the trip | timers precharged and drained, with 0 V as expired, so a timer that powers up low reads as a lost clock |
| clock_monitor | release 10.7 ns late, on the second edge | a shared pull-up gated by the detector output also charged the other timer | pull-up removed |
| clock_monitor | 0.36 V runt on CLK_OK during power-up at ff_hot | the weak NAND pull-up lagged the supply ramp | strong feedback PMOS, smaller output PMOS; 0.037 V |
| clock_monitor | park delay mismatch about 10% | mirror devices of 0.42/2 um | 0.84/8 um, about 3% |
| clock_monitor | 1.4 uA with the clock running at ff_hot | current sources always on, twice the timer current | switched timers, one drawing at a time and none once held; 1.15 uA |
| supply_monitor | reference-free trip at 1.78 V at tt | the pfet_01v8 threshold is about 1.0 V at this current; a first device check had the PMOS bulk on VSS and read 0.64 V | two NMOS diodes fed by a low-threshold PMOS source |
| supply_monitor | comparator reported a valid supply from 1.0 to 1.5 V | regular-threshold PMOS diode load and bias left no headroom | low-threshold mirror loads, bias from an NMOS diode and a resistor |
| supply_monitor | reference-free detector never tripped below 1.9 V | its pull-up equalled the stack's source current | pull-up a fraction of the source |
| supply_monitor | VDD_OK at 0.13 V with VDD at 0.7 V and VREF at 0 | PMOS gate capacitance lifted the PMOS bias node with VDD and turned the pull-ups off | 290 fF MIM from that node to VSS |
| supply_monitor | rising threshold 1.71 V against 1.65 V from the divider | the first stage recovered slowly from its collapsed output and the tap lagged 10 mV | speed-up MIM on the tap, a smaller second-stage gate, a larger tail while below the trip |
| supply_monitor | VDD_OK rose and fell again 3 ns later at 1.708 V at ff_hot | a short low-threshold second-stage PMOS turned off only near VDD, so the stage was slow when the tail dropped back | second stage matched in current density to the mirror (L = 2 um) |
| supply_monitor | falling-threshold sigma 8 to 11 mV | low-threshold PMOS load mismatch at W = 1, L = 8 um | loads W = 2, L = 16 um, sigma 1.4 to 2.5 mV |
| supply_monitor | reference-free trip sigma 30 mV | NMOS stack of W = 0.42, L = 4 um | W = 0.84, L = 6 to 8 um, sigma 4 to 19 mV |
| supply_monitor | VDD_OK 0.09 to 0.13 V with VDD at 0.3 to 0.45 V on a 1 us ramp at ff_hot | detector output capacitance mostly to VSS, weak pull-ups, and the hysteresis loop halved the pull-up at low VDD | hysteresis switch gated by VDD_OK, 10 fF to VDD on the detector output, 20 fF on VDD_OK, a stronger NOR pull-down; 0.018 to 0.040 V |
| supply_monitor | a 20 fF output capacitor moved the reference-free trip up by 60 to 80 mV | the trip lay at half the source current, where the stack flattens | pull-up a quarter of the source, 10 fF, bias mirror doubled |
| supply_monitor_block | the first falling-threshold search found a crossing at 0 s | VDD_OK - VDD/2 is zero at the start | rising edge searched from VDD = 0.5 V, falling from the rise |
| gate_sense | reported a VPP output gate off while it was still 1.54 V below VH at ss_cold | pull-up and pull-down of the sense near balance, so it tripped midway | pull-up 2 um, series pull-down 0.42/8 um; 1.01 V at ss_cold, within one threshold |
| clock_stop bench | the first run showed no stop at all | the deck included the common bench file, whose own CLK source drove the pin beside the gated one | the deck carries its own supplies and clock |
| clock_stop bench | the clock stop in a dead slot found recycling closed at tt but not at ss_cold or ff_hot | which dead slot precedes a transfer depends on each corner's decisions | REG_OFF raised for the decision before each stop, so both pumps run next at every corner |
| clock_stop bench | EN fell 2 ns after a phase edge with no VBB transfer at any corner | the first phase slot after the restart came one clock later than assumed | EN falls 2 ns into that first phase slot, which always runs |
| supply_ramp at tt | a VPP top plate 0.507 V above its well at the first transfer after a 1 us ramp | parked, each top plate sits near VDD and VPP follows VDD through the precharge, so neither well follower conducts, and the ramp left the well 0.6 V low | well_park ties each well up while parked; first from VH through a PMOS, which left 0.304 V at ff_hot because VH lags VDD by a threshold early in the ramp, then from VDD through a native device gated by PARK: 0.235 V at tt and 0.289 V at ff_hot |
| start from a park, 10 us supply ramp | a VBB top plate 0.31 to 0.85 V below VBB at the first VBB transfers (section 9) | VBB floats above ground while parked, so the first VBB output switch closes late (section 9) | not fixed; open in the pending list |
| supply_monitor | static hysteresis 25 mV against the 30 mV target (section 9) | the string sets trips of 1.625 and 1.600 V; the block bench's faster ramps add the comparator's delay to each trip | not fixed; open in the pending list |
| model, sequencer bench | a 1 us clock stop reported no release | the bench waited from the previous release, before run_ok rose | the wait counts from the end of the park |
| model, sequencer bench | with the skipped-dead-slot fault the simulation never ended | an unbounded wait for cmp_clk in the false-report case | waits bounded to 40 periods, with a failure reported |

## 2 Top-level benches

Every top-level deck runs the transient with `option klu bypass=1`, with a 3 ns step limit in regulate and startup and 2 ns in standby and recycle. The switch array is simulated as extracted from its layout (capacitance only), and the top netlist keeps only the estimated wire loads outside it. Bypass skips the evaluation of devices whose terminal voltages have not moved, which cuts the run time by about a quarter. A 0.5 us regulate run gave VPP and VBB equal to 0.1 mV with and without it, and the supply current within 0.4%.

Start-up releases EN at 50 ns and drops it again at 2.1 us, about 1.5 us after the slowest rail has settled, and the park figures are read over the 0.3 us that follow. Each rail is also held to its window up to the EN fall. The far side (highest VPP, lowest VBB) is read from the rail's first entry into its window, so an overshoot shows even though it only delays settling, and the near side from settling, because the droop between the first transfers inside the window belongs to the approach.

The rails of the regulate bench are preset 20 mV beyond target. Both pumps run their first phase after reset, and the figures are taken between the first and last transfer of each rail after 0.3 us. The supply current is read over whole VPP periods, with the charge left on each rail taken out, counted twice for VPP (doubler) and once for VBB.

## 3 Standby current by charge balance

With 5 uA loads each rail transfers about every 2.2 us, so a run that holds many transfers would cost tens of CPU-minutes. The standby figure is therefore built from one clear transfer of each rail in a 2.4 us run, with the rails preset so that their next transfers fall apart. In steady state a rail transfers at the rate that replaces its load charge, which is its droop rate over its net step per transfer. The average current is the idle current, taken over whole 200 ns periods between transfers, plus each rail's transfer rate times the extra supply charge of one transfer, taken from 125 ns before to 275 ns after its output switch closes. `.ci/run` of 2026-12-22 gave 31.2 uA at tt, with the switch array extracted and the other blocks on their schematics: 9.1 uA idle, and transfers of 33.9 pC (VPP) and 18.5 pC (VBB) at 427 kHz and 413 kHz.

## 4 Charge budget of recycling

The recycling row compares the charge that VDRV pays per 100 ns cycle with recycling on and off, with the pumps running every phase and no load. The budget below is for tt on the extracted core, from the recycle run in the work tree on 2026-12-22 (build/r5), with the driver figures from the plate_driver_gap bench at tt. The pumps refill from VDRV, one for one, whatever the switch gates draw from VH and VBB.

| Item | Without recycling (pC) | With recycling (pC) | Source |
|---|---|---|---|
| switch-gate charge from VH, refilled by the doubler | 3.30 | 3.30 | companion shifters in the recycle deck |
| switch-gate charge from VBB, refilled by the inverting pump | 2.21 | 2.21 | companion shifters in the recycle deck |
| four plate-driver chains | 0.68 | 0.68 | 4 x 0.171 pC, plate_driver_gap |
| two recycling gate drivers | 0 | 0.16 | 2 x 0.078 pC, plate_driver_gap |
| dividers, about 1.1 uA each | 0.23 | 0.23 | divider_block |
| plate nodes (remainder) | 4.46 | 2.66 | total less the items above |
| total | 10.88 | 9.24 | recycle, ratio 0.849 |

Recycling saves 1.80 pC of the 4.46 pC of plate charge, 40% where an ideal short would save half. On the free-running basis (VH 3.46 V, VBB -1.69 V) the switch-gate lines take 3.35 pC (2.03 pC VH side, 1.32 pC VBB side) and the shifters' own overhead 2.14 pC; attempt 4's record gives that budget beside its own. With no switch-gate charge at all the ratio would be 3.73 / 5.37 = 0.69, so the row needs the gate charge under 1.19 pC a cycle. The switch gates and their 20 fF of wire alone take 0.44, 0.37, 0.27 and 0.28 pC a cycle for each charge, VPP output, ground and VBB output gate (level_shift_charge at tt), 2.72 pC for all eight. A perfect shifter thus still leaves the ratio at 6.45 / 8.09 = 0.80, and a two-step drive that recovers half of every gate's charge at 0.76. The row therefore stays open with its best figure.

The attempts are listed below, each from a recycle run at tt, and each has its own record in `doc/recycling/`. Attempts 1 to 3 ran at the default reltol. With the top-level decks at reltol 3e-4 (section 1), attempt 1 gave 9.26 and 10.89 pC and a ratio of 0.850 with the rails preset to the first cut's free-running levels, and attempt 4 ran on that set-up. With the rails preset to this design's own free-running levels (3.515 V and -1.722 V, from 4 us runs with recycling on and off throughout, which settled at 9.17 and 10.88 pC a cycle), the run of section 6 gives 9.22 and 10.94 pC and 0.843, and the rail correction takes 0.83% and 0.28% of the two windows.

| Attempt | Change | Core | Gate charge VH / VBB (pC) | With / without (pC) | Ratio |
|---|---|---|---|---|---|
| first cut | 70 um shifter output stages with crowbar current | schematic, estimated plate loads | 6.96 / 3.80 | 13.80 / 15.03 | 0.918 |
| 1 (kept) | break-before-make shifter output stages sized for the real switch loads | extracted | 3.30 / 2.21 | 9.24 / 10.88 | 0.849 |
| 2 | attempt 1 plus a two-step rising edge on the VH shifters (first to VDD, then to VH) | extracted | 2.83 / 2.13 | 8.66 / 10.32 | 0.840 |
| 3 | attempt 1 with every top-plate switch 30% narrower | schematic, estimated plate loads | 2.52 / 1.75 | 7.56 / 8.60 | 0.878 |
| 4 | lean shifters (keepers in series with a device gated by the input, smaller stages) and VPP gate-pair sharing at each dead-slot edge | extracted | 2.44 / 1.55 | 7.76 / 9.80 | 0.792 |

Attempt 2 is not kept, because its timer node puts 2.30 V across a 1.8 V device at ff_hot, and a version within the rating drew more from VH than attempt 1. Attempt 4 is not kept, because its share cell puts 2.05 V across 1.8 V devices at ff_hot (2.01 V at tt), and its lean shifters alone gave 0.834. It cut the shifters' own overhead from 2.14 to 0.96 pC a cycle and recovered 0.37 pC net from the gate lines, and the total supply charge fell with the ratio (17.79 and 19.21 pC against 19.83 and 21.14 pC), but the plate share stayed near 41%. Attempt 3 gives no gain: the same schematic set-up at full width gives 0.8785, because the narrower switches also carry less recyclable junction charge, and at ss_cold the narrower switches raise the VPP ripple to 121 mV in regulate. The shifter figures of every attempt at each corner are in `doc/level_shift_attempts.md`.

## 5 Crossed corners

`make crossings` runs each block bench, and regulate and startup, once outside CI at four corners that cross supply against temperature and passives against transistors. `scripts/crossings.py` generates their configuration from the generator's own. A row held at every locked corner applies at every crossed one without mismatch samples, and the rows held at named corners only are left out. Regulate runs 1 us longer there (section 1). The run of 2026-12-23 at commit 95ce3bd, with the switch array extracted and every other block on its schematic, made 40 runs. Every run gave its figures, and every row was met but one. The VPP start-up row at ff, 85 C, 1.9 V with high passives read 2.8488 V, because its lower edge was then taken from the first entry into the window, and the droop before the next transfer of the approach fell 1.2 mV below it. That edge is now taken from settling (section 2), and the same waveform then reads 2.850 V. The main figures are listed below.

| Figure | ss, -40 C, 1.9 V, res and cap high | ff, 85 C, 1.7 V, res and cap low | ss, -40 C, 1.7 V, res and cap low | ff, 85 C, 1.9 V, res and cap high |
|---|---|---|---|---|
| regulate: VPP min / max (V) | 2.976 / 3.092 | 2.973 / 3.024 | 2.972 / 3.027 | 2.975 / 3.090 |
| regulate: VBB min / max (V) | -1.074 / -0.979 | -1.047 / -0.974 | -1.046 / -0.981 | -1.081 / -0.978 |
| regulate: VPP ripple (mV) | 115.9 | 50.5 | 54.3 | 115.2 |
| regulate: supply current (uA) | 194.6 | 221.6 | 212.2 | 205.3 |
| regulate: lowest VBB top plate from VBB / VPP top plate over its well (V) | -0.114 / 0.067 | -0.121 / 0.051 | -0.092 / 0.044 | -0.147 / 0.100 |
| startup: VPP / VBB settling (us) | 0.355 / 0.356 | 0.657 / 0.509 | 0.709 / 0.510 | 0.352 / 0.356 |
| startup: highest VPP / lowest VBB after the first entry (V) | 3.097 / -1.076 | 3.021 / -1.045 | 3.022 / -1.043 | 3.096 / -1.073 |
| startup: lowest VBB top plate from VBB / VPP top plate over its well (V) | -0.194 / 0.210 | -0.237 / 0.212 | -0.181 / 0.208 | -0.256 / 0.238 |
| startup: highest bottom plate over VDRV (V) | 0.268 | 0.225 | 0.241 | 0.252 |
| break / make gap of the plate driver (ns) | 0.98 / 1.04 | 1.36 / 1.39 | 1.52 / 1.55 | 1.01 / 1.07 |
| VH hand-over, VPP at (V), VDD 1.7 / 1.9 V | 1.715 / 1.914 | 1.715 / 1.914 | 1.715 / 1.914 | 1.715 / 1.914 |
| comparator_n / comparator_p delay (ns) | 0.75 / 1.71 | 0.71 / 1.61 | 0.92 / 2.38 | 0.61 / 1.29 |
| comparator hold through reset | held | held | held | held |
| divider ramp error 100 ns after the ramp, VPP / VBB (%) | -0.118 / -0.035 | +0.140 / +0.029 | +0.138 / +0.027 | -0.117 / -0.034 |

The highest bottom plate at ss, -40 C, 1.9 V with high passives (0.268 V) lies 32 mV inside its limit, and the VPP ripple at the two 1.9 V crossings with high passives reaches 115 to 116 mV against the stretch row's 120 mV.

## 6 CPU time

The time of each run is listed below, read from the run folders of `.ci/run` at commit ab79c8b in a clean clone with an empty HOME on 2026-12-23, alone on the machine. Each figure is the wall time of one single-threaded run on 8 cores.

| Bench | Runs | Time a run |
|---|---|---|
| regulate, 1.4 us | 21 | 140 to 207 s |
| startup, 2.4 us | 3 | 269 to 338 s |
| standby, 2.2 us | 1 | 160 s |
| recycle, 1.6 us with its gate-charge companion | 1 | 300 s |
| model: six block decks, the model and a 1.6 us start-up | 3 | 302 to 335 s |
| divider_ramp | 3 | 16 to 17 s |
| sequencer_flow | 1 | 109 s |
| sequencer_sim | 1 | 17 s |
| other block benches | 15 | a few seconds each |
| planted faults, rerunning their rows at every corner | 3 | 552 s in all |

That `.ci/run` took 117.2 CPU-minutes of user time and 1.0 of system time (118.2 in all) and 24.2 minutes on 8 cores, including the switch array's DRC, LVS, extraction, pump bench and planted fault. The run before it, at commit fbe9c86, gave the same value on every row but took 148.9 CPU-minutes and 32.0 minutes, because four other simulations shared the machine for most of its length; it ended SIGNOFF FAIL, since the pending list did not yet hold the two model rows. A third clean-clone run, at commit f123101 (docs and the tests of `scripts/mim_check.py` added since), exited 0 with 108 unit tests and the same value on every row, in 104.9 CPU-minutes (103.9 user, 1.0 system) and 22.0 minutes alone, so the CPU time spreads by about 13% from run to run. The last run of the previous design, at commit a192c13, took 110.1 CPU-minutes, and the first whole check 240.

The extracted netlist carries about 1.45 pF between each VPP top plate and its bottom plate, and 0.99 pF for VBB, beside the MIM devices themselves. Section 8 traces it to Magic's technology file.

## 7 Planted faults

Each planted fault is a patch in `tests/faults/`, applied by `signoff run` to a copy of the project, and must make a row or check fail that passes without it. The table gives each fault, what caught it in single runs outside the sign-off, and what caught it in the run of section 6.

| Fault | Slip | Aimed at | Single run | Run of section 6 |
|---|---|---|---|---|
| swapped_comparator_input | gates of the comparator_n input pair swapped | row cmp_n_hold (comparator_n_block) | hold_ok 0 at tt, against 1 without it | caught, hold_ok 0 at every corner |
| charge_shifter_supply | the level shifter of one VPP charge switch supplied from VDD instead of VH in the top netlist | row model_settle (model) | VPP settling error 17.3% at tt and 29.6% at ss_cold, against 0.5% and 1.3% | caught, 29.4% at ss_cold and 11.3% at the least affected corner, against 1.0% at worst |
| swapped_gate_lines | gate names of the second VBB switch pair given in the wrong order in the layout script | LVS of the switch array | LVS reports XMG21 and XMN21 wired differently | caught by LVS |
| skipped_dead_slot | negation of cmp_clk lost in the sequencer's dead-slot condition | row logic_bench (sequencer_sim) | 660,785 failures, against 0 | caught, 660,785 failures |
| clock_high_timer_phase | the switches of the clock-held-high timer in clock_monitor gated by the inverted clock, as those of the other timer are | row park_delay_high (clock_monitor_block) | not run alone | caught (faults 4 of 4) |

The model fault works because the model's pump deck instantiates its own shifters on VH, so only the top netlist carries the slip. The comparator benches find the trip on the first output edge either way, so that an inverted comparator still yields a trip point and fails its hold check instead of voiding the run.

## 8 MIM capacitance in the extraction

The kit's Magic technology file orders the MIM cap plane (capm) after metal4, so capm never shields metal3 from metal4. Across every MIM unit Magic therefore extracts the whole metal4-over-metal3 overlap (84 aF/um2, 52.4 fF on a 25 x 25 um unit) between the two plates, on top of the MIM device itself. Every extracted figure of the generator sees flying capacitors larger than silicon will have them: 4.14% at tt, 3.69% at ss_cold and 4.70% at ff_hot, from the kit's cap_mim_m3_1 parameters (hand calculation). The same holds for any MIM capacitor of a block that is drawn later. Sign-off keeps Magic's extraction, because signoff refuses an extracted netlist that holds less than half of Magic's wiring capacitance.

`make mim-check` (outside CI) serves as the own check. `scripts/mim_check.py` copies the kit's technology file under `build/mim_check/` with the cap plane ordered right after metal3, extracts the switch array with it and with the kit's file under the settings that signoff uses (capacitance only), checks that both netlists hold the same devices, and prints the plate-to-plate capacitance. The pump bench and the startup bench at ss_cold then run on the corrected netlist through `signoff/variants/mim_corrected.toml`, which gives it under the key `netlist`. That configuration sits outside `signoff/` so that CI's sign-off of every configuration there does not take it in, since it names only two benches. The figures below are from `make mim-check` in the work tree on 2026-12-23, on the switch array before its well followers were widened (section 1).

The plate-to-plate capacitance beside each MIM device is listed below.

| Capacitor | Units | Magic, as in sign-off (fF) | Corrected (fF) | Removed per unit (fF) |
|---|---|---|---|---|
| VPP 1 and 2, each | 24 | 1449.9 | 192.1 | 52.4 |
| VBB 1 and 2, each | 16 | 991.7 | 153.2 | 52.4 |

The whole wiring capacitance falls from 6791.9 fF to 2602.9 fF. The capacitance that remains between the plates (8.0 and 9.6 fF a unit) includes the routing outside the units, and the real overlap inside a unit was not separated from it.

The figures at ss_cold on both netlists are listed below, with every other block on its schematic.

| Figure | Magic | Corrected | Limit |
|---|---|---|---|
| VPP pump current into 3.0 V (uA) | 191.6 | 190.8 | at least 100 |
| VBB pump current (uA) | 308.8 | 300.3 | none |
| vpp_settle (us) | 0.609 | 0.613 | at most 5 |
| vbb_settle (us) | 0.454 | 0.456 | at most 5 |
| VPP top plate over its well in start-up (V) | 0.231 | 0.230 | at most 0.3 |
| lowest VBB top plate from VBB in start-up (V) | -0.299 | -0.298 | at least -0.3 |
| lowest VBB top plate from VBB after EN falls (V) | 0.171 | -0.055 | at least -0.3 |
| highest bottom plate over VDRV after EN falls (V) | 0.000 | 0.152 | at most 0.3 |

The double count changes the pump current by 0.4% and settling by under 1%. The park figures after EN falls moved the most and stay inside their limits. No tt or ff_hot run and no mismatch sample were made on the corrected netlist.

## 9 Power-up and clock loss

The design is described in `doc/power_up_and_clock_loss.md` and its review in the CL rows of `doc/design_review.rst`. Four helpers worked on it in parallel: a reviewer with no part in the design read the plan change first, and the clock monitor, the supply monitor, and the model with its sequencer benches were each designed in a separate work tree and merged. Their failures are in section 1.

The top plates are held in three new benches on transistors, clock_stop and supply_ramp for the whole generator and gate_sense_block for the sense. The VPP well row of supply_ramp took two attempts, both in section 1: ties from VH through a PMOS left 0.304 V at ff_hot, and native ties from VDD gated by PARK give 0.289 V there, 11 mV inside the limit, at the first transfer after the ramp.

The CI ramp lasts 1 us. `make ramps` runs the same bench with a 10 us ramp at each corner, outside CI. Its ss_cold run, on transistors with the switch array extracted and every other block on its schematic, gave the figures below; a tt run on the same design and views took a VBB top plate 0.62 V below VBB, and the ff_hot run was not made.

| Figure | 10 us ramp, ss_cold | Limit |
|---|---|---|
| VDD at which the park releases | 1.648 V | |
| VPP, VBB in their windows after the ramp | 0.383 us, 0.483 us | 5 us |
| VPP top plate over its well | 0.213 V | 0.3 V |
| VBB top plate from VBB | -0.849 V | -0.3 V, missed |
| highest bottom plate over VDRV | 0.282 V | 0.3 V |

The VBB top plate row fails on the 10 us ramp at tt as well as at ss_cold, because VBB floats above ground while the pumps stay parked. The pumps stay parked until VDD_OK rises, and in the park VBB is not driven: the divider from VREF to VBB lifts it above ground until the p-well junctions of the VBB switches, whose top plates the park ties to VSS, conduct. A load that holds VBB at ground prevents it; a current-source load only speeds it up. The first VBB transfers then begin with the p-well above ground, where the VBB level shifters are slowest, so an output switch closes late and the falling bottom plate drives its floating top plate below VBB. A 10 us ramp is therefore not safe at tt or ss_cold, and it stands as an open item in the pending list.

A start with EN raised after a long park fails in the same way. The runs below, outside CI on the same design, are on transistors with the switch array extracted and every other block on its schematic, in fast mode with 50 uA and 200 pF on each rail (loads falling to zero at 0 V), CLK, EN and the static pins through 100 ohm with 0.3 ns edges, VREF 1.2 V through 1 kohm and the supplies through 1 ohm; EN rose from the parked operating point, with VBB at +0.28 to +0.5 V.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VBB top plate from VBB, start-up | -0.39 V | -0.85 V | -0.31 V | -0.3 V, missed |
| highest bottom plate over VDRV, start-up | 0.32 V | 0.24 V | 0.28 V | 0.3 V, missed at tt |
| VPP top plate over its well, start-up | 0.23 V | 0.30 V | 0.26 V | 0.3 V |
| VBB settling from enable | 0.54 us | 0.59 us | 0.54 us | 5 us |

Every window, settling and current row held in these runs. At ss_cold, resistive loads that hold the parked VBB at ground gave -0.18 V and 0.44 us, and a start from both rails at 0 V gave -0.18 V, a bottom plate 0.24 V over VDRV, the VPP top plate 0.18 V over its well and 0.44 us, close to the figures of the startup bench, which starts from both rails at 0 V. A 100 ns ramp at ff_hot from a supply at zero with VREF present, outside CI, took a VBB top plate 0.33 V below VBB, past the -0.3 V limit.

The supply monitor's thresholds in the sign-off rows are taken on its block bench, with VDD ramping at 190 mV/us up and 50 mV/us down under 20 mV peak to peak of ripple at 2.5 MHz, where the comparator's delay adds to each trip. Its string sets trips of 1.625 V rising and 1.600 V falling, 25 mV apart. Ramps of 2 to 4 mV/us on the block schematic, outside CI, at tt, ss_cold and ff_hot with six mismatch samples each, gave rising trips of 1.623 to 1.632 V, falling trips of 1.596 to 1.604 V and a hysteresis of 26.8 to 28.9 mV, below the 30 mV target of the plan; at two of the six tt samples VDD_OK also toggled twice more within 5 ns of a trip, which the release synchroniser absorbs. It stands as an open item in the pending list.

Since the park release gained a clock, the model's settling error at ff_hot moved from 0.36% to 8.08% (limit 15%) and its VBB crossing of -0.5 V at ss_cold from 7.2% to 14.7%, while its VPP crossing of 2.5 V at ss_cold came within 1.2%. These shifts were not traced; the model takes the same RTL as the transistors, so the cause lies in how the rails move in the first slots after the release.

The clock monitor's park delay at tt and 1.55 V is 93.4 ns (CLK held low) and 95.9 ns (held high), from a run of its block bench (schematic) outside CI; the 1.55 V case was not run at ss_cold.
