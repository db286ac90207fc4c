# Recycling attempt 4: switch-gate charge recovery and lean level shifters

## 1 Change

Attempt 4 started from attempt 1 and attacked the charge that recycling cannot touch, in two steps. It was reviewed before the design by one reviewer who had no part in it (design review, rows AR-1 to AR-5).

- A, lean level shifters. In level_shift_hi and level_shift_lo each latch keeper sits in series with a device gated by the input on its own side, so the latch no longer fights a conducting keeper while it flips. The latch, sense and output stages were made smaller, with the output stages in two fingers on a shared drain. In level_shift_hi the PMOS gate first rises from VDD through a native device, and the NMOS-gate pull-down and its sense were made stronger, so that the charge switch still closes as early as in attempt 1.
- B, VPP gate-pair sharing. At the start of every dead slot the charge-switch gate of one VPP capacitor falls while the output-switch gate of the other rises, and the drivers hold both bottom plates. A new cell for each pair (gate_share) holds both shifters' final devices off through HOLD and FREE ports on level_shift_hi, closes a g5v0d10v5 pass device between the two lines once both final gates are sensed off, and releases the shifters only once the pass gate is sensed at ground. It fires only on the edge where the charge enable falls and the output enable rises, never in a phase slot, and REC_EN low switches it off with the plate share.
- C, the plate share. It was measured, not changed. The bottom plates meet within about 10 mV of mid-rail, so the share itself finishes. The floating plates are kicked by the switch gates at the phase edge (the rising plate dips 0.17 V, the falling one rises 0.11 V), and the recycling window costs 0.23 pC a dead slot, part of it driver-chain charge moved from the phase edge. The slow part of the driver current after the phase edge is transfer charge into VPP and VBB, which recycling cannot recover.

## 2 Core and run

The switch array was simulated as extracted from its layout (capacitance only), and every other block on its schematic. The figures come from the recycle bench at tt with the top-level decks at reltol 3e-4, run in a work tree of 2026-12-23 whose bench still preset the rails to 3.457 V and -1.685 V, before and after each step. The total supply charge comes from a copy of that deck with measure lines added. The shifter figures come from level_shift_charge at each corner, the share cell's gaps from its own block bench, and the rating check from every node voltage of that bench's transient.

## 3 Figures

The charge per 100 ns cycle is listed below for each step.

| Design | VDRV with recycling (pC) | VDRV without (pC) | Ratio | VDD plus VDRV with / without (pC) | Gate charge from VH / VBB (pC) |
|---|---|---|---|---|---|
| attempt 1, same bench | 9.259 | 10.893 | 0.850 | 19.83 / 21.14 | 3.316 / 2.158 |
| A | 8.090 | 9.696 | 0.834 | not measured | 2.715 / 1.550 |
| A and B | 7.761 | 9.793 | 0.792 | 17.34 / 19.04 | 2.437 / 1.550 |
| A and B, final cells | 7.764 | 9.802 | 0.792 | 17.79 / 19.21 | 2.438 / 1.549 |

Both the ratio and the total supply charge fell. The charge budget on the free-running basis (VH 3.46 V, VBB -1.69 V) is listed below beside attempt 1.

| Item | Attempt 1 (pC) | Attempt 4 (pC) |
|---|---|---|
| gate lines, VH side / VBB side | 2.03 / 1.32 | 2.03 / 1.32 |
| shifters' own overhead, all eight | 2.14 | 0.96 (0.92 at ss_cold, 1.00 at ff_hot) |
| share cells, net recovery from VH | 0 | -0.37 |
| driver chains / recycling gate drivers / dividers | 0.68 / 0.16 / 0.23 | not remeasured |
| plate nodes without / with recycling | 4.51 / 2.72 | about 4.58 / 2.70 |
| plate share | 40% | about 41% |

The shifters' overhead at tt went as follows, in fC per shifter from attempt 1 to attempt 4: latch 122 to 32 (VH side) and 137 to 39 (VBB side), gate drivers 80 to 43 and 56 to 26, sense 24 to 23 and 20 to 11, output node 53 to 35 and 45 to 28. The shifters' delays stayed under 3 ns at ss_cold (2.00 ns for level_shift_hi, 2.80 ns for level_shift_lo), their idle current under 0.01 uA, and both latches still flip at VH 3.8 V and VBB -1.9 V. The share cell's break and make gaps were 2.10 / 1.42, 3.08 / 2.04 and 1.58 / 1.08 ns at tt, ss_cold and ff_hot, and each pair recovered 0.185 pC net from VH, the lines meeting at 64% of VH.

With attempt 4, regulate, startup and the block benches (plate_driver_gap, level_shift_charge, both comparators) met every row at tt, ss_cold and ff_hot without mismatch samples: the supply current in regulate was 198.0, 199.3 and 204.9 uA against 203.5 uA for attempt 1 at tt. The ratio was not run at ss_cold and ff_hot, nor were the model bench and the planted faults.

## 4 Outcome

Not kept. The ratio of 0.792 misses 0.75, and the share cell overstresses 1.8 V devices: its share request, buffered pass-sense and HOLD-gate nodes, which 5 V gates kick beyond their rails, reach 2.01 V at tt and 2.05 V at ff_hot against the 1.95 V that a 1.8 V device may see. The lean shifters alone gave 0.834, short of the row by as much as attempt 1. Even with an overhead of 0.72 pC, a 46% plate share and the share cells within their rating, the estimate of the review stays near 0.74 to 0.75, so the row stands as out of reach with its best figure.
