# Recycling attempt 3: top-plate switches 30% narrower

## 1 Change

Attempt 3 started from attempt 1 and made every top-plate switch of the switch array 30% narrower (charge, output and ground switches), so that the switch gates and the level shifters driving them take less charge. The level shifters, the drivers and the sequencer were not changed.

## 2 Core and run

The narrower switches exist only in the schematic, so the attempt ran the switch array from its schematic with the estimated plate loads restored in a copy of the top netlist. The same set-up at full width serves as its reference. The figures come from the recycle bench at tt, run in the work tree on 2026-12-22 at the default reltol. A first run without the plate loads gave 1.004 (6.52 pC with recycling, 6.49 pC without), because nothing was left to recycle, and is not counted.

## 3 Figures

The charge per 100 ns cycle drawn from VDRV is listed below.

| Design | Gate charge VH / VBB (pC) | With recycling (pC) | Without recycling (pC) | Ratio |
|---|---|---|---|---|
| attempt 1 widths, same set-up | not recorded | not recorded | not recorded | 0.8785 |
| attempt 3 | 2.52 / 1.75 | 7.56 | 8.60 | 0.878 |

## 4 Outcome

Not kept. The narrower switches also carry less recyclable junction charge, so the ratio did not move (0.878 against 0.8785 at full width), and at ss_cold the narrower switches raised the VPP ripple to 121 mV in regulate, beyond the stretch row's 120 mV.
