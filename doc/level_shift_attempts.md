# Level shifter gate charge

## 1 Design

Each level shifter drives one switch-gate line and makes one full swing per 100 ns pump cycle. The charge that level_shift_hi draws from VH and the charge that level_shift_lo returns into VBB are refilled by the pumps from VDRV, so they count against the recycling row. The cells in the tree now use break-before-make output stages (attempt A below).

In level_shift_hi the final PMOS gate (pg) swings from 0 to VH and is driven from the latch. The final NMOS gate (ng) swings on VDD and is driven straight from IN, so its charge no longer comes from VH. The pg pull-down only conducts once a sense inverter reports ng near ground, and ng only rises once a sense inverter reports pg near VH. level_shift_lo is the mirror image: pg swings on VDD as a NAND of IN and the ng sense, and ng swings from VBB to VDD from the latch, enabled only once pg is sensed near VDD. The final stages are 10 um PMOS and 5 um NMOS, sized for the real switch loads rather than 1 pF.

Every 1.8 V PMOS is 0.18 um long. At 0.15 um and ff_hot it leaks about 50 nA per um, which alone put the first version of the VBB shifter at 0.14 uA of idle current. The sense inverters on ng (VH shifter) and pg (VBB shifter) are 5 V devices, because the 5 V gates next to those nodes kick them about 0.15 V beyond the rail when the node is released.

## 2 Testbench

The testbench `benches/blocks/level_shift_charge.sp` holds eight shifters, each with its own supplies through 1 ohm and its input through 100 ohm with 0.3 ns edges at 10 MHz. Each shifter drives the switch pair it drives in the generator plus 20 fF of wire, with the other terminals of the switches held at their levels in regulation. The load of each shifter is listed below.

| Shifter | Rails | Load |
|---|---|---|
| 1 | VH = 3.0 V | native charge switch pair (2 x 50/0.9 um), top plate and drain at VDD |
| 2 | VH = 3.0 V | VPP output PMOS pair (2 x 40/0.5 um), top plate, VPP and well at 3.0 V |
| 3 | VBB = -1.0 V | ground switch pair (2 x 30/0.5 um), top plate at ground, body at VBB |
| 4 | VBB = -1.0 V | VBB output switch pair (2 x 25/0.5 um), all terminals at VBB |
| 5 to 8 | VH = VDD, VBB = 0 V | the same four loads at the start-up levels |

Charge is integrated over the second cycle. Delays run from the input at VDD/2 to the output at half its own swing, settling is to within 10% of the swing from the final rail, and idle current is averaged over 3 ns, 20 ns after each input edge. The figures were made with the command below, with `CORNER` set to tt, ss_cold and ff_hot in turn.

```
signoff sim signoff/whalepump.toml level_shift_charge --corner CORNER --samples 0 --out build/level_shift/CORNER
```

## 3 Results

The charge per shifter and cycle for the first cut (baseline) and both attempts is listed below, from runs of the testbench on the schematics on 2026-12-22. VH columns are drawn from VH, VBB columns are returned into VBB, and the VDD columns belong to the charge-switch and ground-switch shifters.

| Attempt | Corner | VH, charge switch (pC) | VH, VPP output (pC) | VBB, ground switch (pC) | VBB, VBB output (pC) | VDD, hi (pC) | VDD, lo (pC) |
|---|---|---|---|---|---|---|---|
| baseline | tt      | 1.437 | 1.367 | 0.765 | 0.776 | 0.032 | 0.821 |
| baseline | ss_cold | 1.395 | 1.313 | 0.711 | 0.725 | 0.029 | 0.761 |
| baseline | ff_hot  | 1.512 | 1.458 | 0.840 | 0.848 | 0.041 | 0.908 |
| A        | tt      | 0.670 | 0.606 | 0.462 | 0.474 | 0.064 | 0.534 |
| A        | ss_cold | 0.670 | 0.595 | 0.454 | 0.469 | 0.057 | 0.517 |
| A        | ff_hot  | 0.673 | 0.620 | 0.490 | 0.497 | 0.072 | 0.571 |
| B        | tt      | 0.534 | 0.452 | 0.462 | 0.474 | 0.354 | 0.533 |
| B        | ss_cold | 0.556 | 0.474 | 0.454 | 0.469 | 0.310 | 0.517 |
| B        | ff_hot  | 0.528 | 0.454 | 0.490 | 0.498 | 0.387 | 0.571 |

At tt the gate lines themselves take 0.436 pC (charge switch), 0.374 pC (VPP output), 0.266 pC (ground switch) and 0.277 pC (VBB output) on their rising edge, wire included. The four VH shifters and four VBB shifters of the generator therefore draw 8.69 pC a cycle in this testbench as first cut, 4.42 pC with attempt A and 3.84 pC with attempt B, at tt. The generator itself measured 11.4 pC for the first cut, since its top plates move while the gates are high.

The timing and idle figures are listed below. Each delay is the worst of both edges over the regulated and the start-up rails, and settling is on the regulated rails.

| Attempt | Corner | hi delay (ns) | lo delay (ns) | hi settling (ns) | lo settling (ns) | idle, worst (uA) |
|---|---|---|---|---|---|---|
| baseline | tt      | 1.43 | 1.67 | 0.79 | 0.98 | 0.0004 |
| baseline | ss_cold | 1.90 | 2.14 | 0.80 | 1.05 | 0.0000 |
| baseline | ff_hot  | 1.16 | 1.38 | 0.80 | 0.92 | 0.064  |
| A        | tt      | 1.47 | 1.56 | 1.79 | 1.90 | 0.0065 |
| A        | ss_cold | 1.96 | 2.09 | 2.15 | 2.58 | 0.0008 |
| A        | ff_hot  | 1.27 | 1.27 | 1.57 | 1.58 | 0.0087 |
| B        | tt      | 1.97 | 1.55 | 2.33 | 1.89 | 0.023  |
| B        | ss_cold | 2.58 | 2.09 | 2.89 | 2.58 | 0.017  |
| B        | ff_hot  | 1.58 | 1.27 | 1.97 | 1.57 | 0.027  |

Every output reaches both rails to within 0.02 mV. The limits held are 3 ns of delay at ss_cold, 0.1 uA of idle current and 50 mV of swing error.

## 4 Device ratings

The rating check was run on the transient of the testbench at each corner, from every node voltage of shifters 1 to 5 and 7: the largest voltage between any two terminals of every 1.8 V device over the whole run. Attempt A as in the tree peaks at 1.93 V at ff_hot (input inverter of a VBB shifter at the input edge), under the 1.95 V limit. Its first version peaked at 2.31 V across the 1.8 V PMOS of the ng stack, whose inner node was lifted by the 5 V PMOS gated at VH, and that PMOS now sits on the VDD side. The 5 V devices were not part of the check. The bench does not print the check, so it must be repeated after any change to either cell.

## 5 Attempt B

Attempt B adds a rising step to the VH shifter. The output first rises to about VDD minus 0.4 V through a 10 um PMOS on VDD in series with a 10 um native device whose gate is tied to VDD. The native device clamps the PMOS side below VDD once the output is higher, so the PMOS gate can swing on VDD and the step costs no charge from VH. A timer of two starved inverters holds the step for about 1 ns, and the final PMOS may turn on only after the step gate is sensed off. It saves a further 0.11 to 0.16 pC from VH per shifter, and the step charge is taken from VDD instead.

Only the edge that costs charge from the boosted rail was built. The falling step of the VH shifter (VH to VDD first) would return charge to VDD, not to VH, and would need a step gate swinging to VH, whose own charge is drawn from VH twice a cycle. The falling step of the VBB shifter (to ground first, then to VBB) does save VBB charge, but its step device must be held at VBB when the output is at VBB, so it needs a second latch on VBB. It was not built, and the VBB shifter of attempt B is that of attempt A.

Attempt B is not in the tree, because it fails the rating check: the slow timer node is kicked to 2.30 V at ff_hot by the gate of its own starved PMOS, and the ng stack still had the overstress described in section 4. A rework with the starved devices on the rail side and 5 V sense inverters removed the overstress of the timer, but the slower ng sense then shortened the step and the VH charge rose to 1.41 pC per pair at tt, so it was not taken further.

## 6 Open points

Attempt A is recycling attempt 1 in `doc/recycling/`, where the whole-generator recycle bench gave a ratio of 0.849. A later rework of both shifters, with each latch keeper in series with a device gated by the input, is part of recycling attempt 4 and is recorded there, with its figures at each corner.

The old testbench `level_shift_delay.sp` loads the shifters with 1 pF and 0.6 pF, two to four times the real gate lines. With the smaller final stages of attempt A it reads 5.73 ns (VH shifter, VH at VDD) and 6.11 ns (VBB shifter, VBB at -1.9 V) at ss_cold, against 2.49 ns and 2.58 ns for the first cut. The latch still flips at VH 3.6 V and VBB -1.9 V. That testbench carries no row of the specification, and its loads should follow the real switches.

Settling to 10% of the swing is about 1 ns longer than in the first cut (2.58 ns at ss_cold), which the settling budget of the switches must absorb.
