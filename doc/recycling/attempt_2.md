# Recycling attempt 2: two-step rising edge on the VH shifters

## 1 Change

Attempt 2 started from attempt 1 and added a first step to the rising edge of each level_shift_hi output. The output first rises to about VDD minus 0.4 V through a 10 um PMOS on VDD in series with a 10 um native device whose gate is tied to VDD, and a timer of two starved inverters holds the step for about 1 ns before the final PMOS on VH may turn on. The step charge is drawn from VDD instead of VH. The falling edge and the VBB shifters were not changed.

## 2 Core and run

The switch array was simulated as extracted from its layout, and every other block on its schematic. The figures come from the recycle bench at tt, run in the work tree on 2026-12-22 at the default reltol, with the same windows and rail correction as attempt 1.

## 3 Figures

The charge per 100 ns cycle drawn from VDRV is listed below, beside attempt 1 from the same set-up.

| Design | Gate charge VH / VBB (pC) | With recycling (pC) | Without recycling (pC) | Ratio |
|---|---|---|---|---|
| attempt 1 | 3.30 / 2.21 | 9.24 | 10.88 | 0.849 |
| attempt 2 | 2.83 / 2.13 | 8.66 | 10.32 | 0.840 |

The level shifter testbench (level_shift_charge) gave 0.11 to 0.16 pC less from VH per shifter than attempt 1 at the three corners.

## 4 Outcome

Not kept. The slow timer node was kicked to 2.30 V at ff_hot by the gate of its own starved PMOS, beyond the 1.95 V that a 1.8 V device may see. A rework with the starved devices on the rail side and 5 V sense inverters removed the overstress, but its slower sense shortened the step, and the charge from VH rose to 1.41 pC per shifter pair at tt, more than attempt 1. The ratio of 0.840 also left 0.75 far out of reach.
