# Recycling attempt 1: break-before-make shifters sized for the real switch loads

## 1 Change

The first cut's level shifters had 70 um output PMOS and a buffer sized for a 1 pF load, and both output stages conducted crowbar current while they switched. Attempt 1 gave level_shift_hi and level_shift_lo break-before-make output stages (a final gate is driven on only once the other final gate is sensed at its off rail) with 10 um PMOS and 5 um NMOS final devices, sized for the real switch pair and its 20 fF of wire. The switch array, the plate drivers and the sequencer were not changed.

## 2 Core and run

The switch array was simulated as extracted from its layout (capacitance only), and every other block on its schematic. The figures come from the recycle bench at tt (REG_OFF high, no load, recycling on from enable to 0.9 us and off after it, five-cycle windows with the charge left on the rails taken out). The first run was made in the work tree on 2026-12-22 at the default reltol. The same design rerun in `.ci/run` at commit 8be72b3 in a clean clone on 2026-12-22, with the top-level decks at reltol 3e-4, is the figure that the sign-off reports.

## 3 Figures

The charge per 100 ns cycle drawn from VDRV is listed below.

| Run | With recycling (pC) | Without recycling (pC) | Ratio |
|---|---|---|---|
| work tree, default reltol | 9.24 | 10.88 | 0.849 |
| `.ci/run` at 8be72b3, reltol 3e-4 | 9.26 | 10.89 | 0.850 |

The switch-gate charge fell from 6.96 pC (VH) and 3.80 pC (VBB) in the first cut to 3.30 pC and 2.21 pC a cycle, and the ratio from 0.918 to 0.849.

## 4 Outcome

Kept, since it halved the switch-gate charge with every other row of the generator still met at every corner. It misses 0.75 because the switch gates and the shifters' own overhead (5.51 pC together) exceed the plate charge that recycling can return (at most half of 4.46 pC).
