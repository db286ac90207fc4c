# Design notes

## 1 Failures met and their fixes

Each failure met while designing the first cut is listed below with its cause and fix. Figures are from the schematic.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| top level | A 100 ns run took 64 s | 61 s of subcircuit and parameter expansion of about 1,700 kit transistors in the sequencer, and a 0.1 ns step limit | step limit raised to 1 ns; the expansion cost remains |
| plate_driver | make gap 0.04 ns at ff_hot | starved devices at L = 0.5 turned on too fast | starved devices at L = 2, gap 1.03 ns at ff_hot |
| plate_driver | rising edge 20.3 ns at ss_cold, 0.21 V/ns at ff_hot | PMOS current spreads 1.9 times across corners | open |
| level_shift_lo | latch lost at VBB = -1.9 V, ss_cold | input PMOS too weak against the latch NMOS | input PMOS 20 um, latch NMOS 0.5 um |
| level_shift_hi | 6.4 ns at VH = VDD | weak output PMOS | output PMOS 70 um |
| boost_supply | hand-over at 3.10 V at ss_cold with LOCK low | dead zone between the two selector PMOS | open; with LOCK high the gap is 0.015 V |
| comparators | random decisions near the trip point | reltol of 1e-3 is about 1 mV at 1.2 V | comparator decks use reltol 1e-4 |
| comparator_n | 30 mV offset | VREF kickback through its 1 kohm source | 5 pF MIM on INN inside the cell |
| comparators | offset sigma near 8 to 9 mV | reset overlap and low input-pair gain | delayed weak tail, sigma 3.9 and 4.3 mV |
| sign-off configuration | vpp_mean, vbb_mean and the start-up rows gave no value at ss_cold and ff_hot | the generated sequencer had only its `netlist` key, and a nominal run away from tt looks for its schematic | `schematic = "build/sequencer.spice"` beside it |
| top level | with `abstol=1e-10 chgtol=1e-13` added to KLU, VPP climbed to 3.25 V in regulate at tt while VBB still regulated | the looser tolerances upset the VPP loop; the cause was not traced further | top-level decks keep the default tolerances and add only `klu` and `bypass=1`, whose figures agree with the default solver (VPP 3.013 V and 242.4 uA against 3.014 V and 242.4 uA) |
| standby bench | no figure: a 14 us run held only 5 VPP transfers where 6 were needed, and cost about 20 CPU-minutes | with 5 uA loads each rail transfers only every 2.2 us | charge balance over one clear transfer of each rail in a 2.2 us run (section 3) |
| recycle bench | ratio 0.981 from 5-cycle windows against 0.931 from 10-cycle windows | the rails drift from their preset for about 1.5 us after start, and the windows counted the charge stored on them | rails preset to the free-running levels with recycling (3.457 V, -1.685 V) and the charge left on each rail taken out of its window; 13.83 pC a cycle with recycling, equal to the last cycles of a 2.5 us run with recycling on throughout |
| startup at ss_cold | VPP peaks at 1.51 V at 0.5 us, then sags to 1.09 V by 2.4 us and never enters its window | the same run with VH saved shows VH falling from 1.61 V to 0.70 V as VPP passes about 1.2 V: the VDD-side selector PMOS (gate at VPP) is off once VPP is within a threshold of VDD, and the VPP-side one waits for VPP a threshold above VDD, so the shifters drain the reservoir | open |

## 2 Top-level benches

Every top-level deck runs the transient with `option klu bypass=1` and a 2 ns step limit. Bypass skips the evaluation of devices whose terminal voltages have not moved, which cuts the run time by about a quarter. A 0.5 us regulate run gave VPP and VBB equal to 0.1 mV with and without it, and the supply current within 0.4%. The sequencer's 1,510 kit transistors still take most of the device evaluations.

The rails of the regulate bench are preset 20 mV beyond target. Both pumps run their first phase after reset, and the figures are taken between the first and last transfer of each rail after 0.3 us. The supply current is read over whole VPP periods, with the charge left on each rail taken out, counted twice for VPP (doubler) and once for VBB.

## 3 Standby current by charge balance

With 5 uA loads each rail transfers about every 2.2 us, so a run that holds many transfers would cost tens of CPU-minutes. The standby figure is therefore built from one clear transfer of each rail in a 2.2 us run, with the rails preset so that their next transfers fall apart. In steady state a rail transfers at the rate that replaces its load charge, which is its droop rate over its net step per transfer. The average current is the idle current, taken over whole 200 ns periods between transfers, plus each rail's transfer rate times the extra supply charge of one transfer, taken from 125 ns before to 275 ns after its output switch closes. `.ci/run` of 2026-12-22 gave 36.8 uA at tt on the schematic: 13.3 uA idle, and transfers of 33.7 pC (VPP) and 18.2 pC (VBB) at 452 kHz and 447 kHz.

## 4 CPU time

The CPU time of each run is listed below, read from the run folders of the whole `signoff run` of 2026-12-22 on the schematic, 8 cores, in seconds of wall time for each single-threaded ngspice run.

| Bench | Runs | Time a run |
|---|---|---|
| regulate, 1.4 us | 21 | 111 to 151 s |
| startup, 2.9 us | 3 | 223 to 234 s |
| standby, 2.2 us | 1 | 102 s |
| recycle, 1.6 us with its gate-charge companion | 1 | 148 s |
| boost_supply_sweep | 6 | under 2 s |

The whole `signoff run signoff/whalepump.toml` in the work tree took 58.5 CPU-minutes of user time and 0.6 of system time, 8.6 minutes on 8 cores. The whole `.ci/run` in a clean clone, with the block-bench rows added after that run, took 67.3 CPU-minutes of user time and 0.6 of system time (67.9 in all), 9.9 minutes on 8 cores. Both gave the same figure for every row they share. The first whole check had taken 240 CPU-minutes.
