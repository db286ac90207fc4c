# whalepump dual-rail transfer-gate supply

## 1 Description

whalepump makes both transfer-gate rails of a CMOS image sensor in SKY130 from one 1.7 to 1.9 V supply. VPP is regulated at +3.0 V by a two-phase cross-coupled doubler with two 30 pF flying capacitors, and VBB at -1.0 V by a two-phase inverting pump with two 20 pF flying capacitors. Each rail carries 50 uA into 200 pF from -40 to 85 C.

A 40 MHz clock steps four 25 ns slots (phase A, dead, phase B, dead), so each pump cycles at 10 MHz. In a dead slot every top-plate switch is open and the top plates float. The recycling switch of each pump then shorts its two antiphase bottom plates, which meet near mid-rail, so the plate drivers supply only the remaining half swing. A clocked StrongARM comparator on each rail decides in every dead slot, and the sequencer skips the next phase of a pump whose rail is beyond target. Nothing draws static bias current apart from the two sense dividers.

The generator contains the phase sequencer (SystemVerilog on sky130_fd_sc_hd), four tapered plate drivers, two recycling gate drivers, eight level shifters, the boosted drive supply, the drawn switch array with its four cap_mim_m3_1 capacitors, and the two comparators with their res_xhigh_po dividers.

## 2 Pins

The pins of the top cell `whalepump` are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | logic, comparators, level-shifter inputs, VBB switch gates |
| VDRV | supply | equal to VDD | plate drivers and recycling gate drivers |
| VSS | ground | 0 V | ground and substrate |
| VPP | output | 3.0 V | transfer-gate high rail |
| VBB | output | -1.0 V | transfer-gate low rail |
| VREF | input | 1.2 V | reference of both comparators |
| CLK | input | 40 MHz | slot clock |
| EN | input | VDD logic | enable, low resets the sequencer and parks the pumps |
| STBY | input | VDD logic | standby, each slot lasts four clock periods |
| REC_EN | input | VDD logic | high enables charge recycling |
| REG_OFF | input | VDD logic | test, high runs every phase regardless of the comparators |

STBY, REC_EN and REG_OFF are static pins. They must change clear of the rising CLK edge, as the timing constraints of the sequencer assume (5 ns after it at most), because STBY is sampled by a single register that feeds the clock gates. EN may change at any time.

## 3 Operating conditions

The generator is specified under the conditions below. The benches feed CLK and the static pins through 100 ohm with 0.3 ns edges, VREF through 1 kohm, and the supplies through 1 ohm.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD, VDRV | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 40 | | MHz |
| VREF | | 1.2 | | V |
| Load current on each rail, fast mode | 0 | | 50 | uA |
| Load current on each rail, standby | 0 | | 5 | uA |
| Capacitance on each rail | | 200 | | pF |

The three sign-off corners are tt (1.8 V, 27 C), ss_cold (slow devices, high resistance and capacitance, 1.7 V, -40 C) and ff_hot (fast devices, low resistance and capacitance, 1.9 V, 85 C).

## 4 Results at every corner

The table below gives every row of the sign-off configuration at each corner. The figures are from `.ci/run` in a clean clone, as stated in section 10. The source column tells where each figure comes from. Rows on transistors simulate the whole generator with the switch array extracted from its layout (capacitance only) and every other block from its schematic, with estimated wire loads. A range at one corner spans the six fixed-seed mismatch samples of that corner. Rows that the specification states at typical have no entry at the other corners.

<!-- results table: begin, written by scripts/datasheet_tables.py -->
<!-- results table: end -->

The recycling row is not met. Recycling halves only the charge of the bottom plates and their drivers, about 2 pC a cycle, while the switch gates draw 5.5 pC a cycle from VH and VBB, which the pumps refill from VDRV. The charge budget and three recorded attempts in the design notes bound the ratio near 0.80, so the row stays open with its best figure. The ripple row is a stretch goal. At tt a burst of transfers in consecutive cycles carries VPP about 150 mV.

The drawn switch array has its own sign-off. It has zero DRC errors in the KLayout and Magic decks, matches its schematic in LVS, and its VPP half delivers at least 100 uA into 3.0 V at 10 MHz at every corner (row vpp_pump_current, section 10).

## 5 Model

The real-number model `model/whalepump_model.sv` runs the product RTL of the sequencer with rails that respond to it. Each pump is described by the charge that one transfer delivers into a rail held at each of five levels. Between two levels this gives an open-circuit level Voc and an output resistance R per transfer, and each transfer shares the flying capacitance T / R (T = 50 ns) with the 200 pF rail, so the rail steps by (Voc - V) C / (C + 200 pF). Loads and the sense strings discharge the rails between transfers. While VPP is below VDD the precharge switch pulls it up with its own time constant. The boosted shifters draw their gate charge from VPP once VPP is above VDD. Each comparator decides after its delay on its divided rail against VREF plus its offset.

The model bench takes these parameters at each corner from block runs of the same corner: the switch array driven by the real plate drivers and level shifters at five fixed rail levels, the precharge switch into 200 pF, the divider and comparator benches. It then runs the model and a transistor start-up of the whole generator. The table below gives the model's figures at each corner from the run of section 10, beside the transistor start-up of the same bench.

<!-- model table: begin, written by scripts/datasheet_tables.py -->
<!-- model table: end -->

The model predicts VPP settling within the 15% of the specification at every corner. Its regulation figures are close as well. At tt it gives a mean VPP of 3.022 V and a VPP ripple of 77.7 mV, against 3.016 V and 84.7 mV in the regulate bench on transistors (single runs at tt with the benches of section 10).

## 6 Modes

The modes of the generator are given below.

| Mode | Pins | Behaviour |
|---|---|---|
| Fast | EN high, STBY low | slots of 25 ns, each pump transfers at up to 20 MHz, skipping while its rail is beyond target |
| Standby | EN high, STBY high | slots of 100 ns, the slot registers clock-gated, 5 uA loads at most |
| Regulation off | REG_OFF high | every phase runs, the rails rise toward their open-circuit levels |
| Recycling off | REC_EN low | the drivers hold their plates through the dead slots |
| Park | EN low | output switches open, charge and ground switches closed, VPP bottom plates low, VBB bottom plates high |

After EN rises the sequencer leaves its synchroniser in one clock, opens every top-plate switch in the next, and starts phase A in the third. Each pump starts with recycling off and enables it after its comparator first reports the rail beyond target, so that no top plate is pushed beyond its rail while the rails are low. With EN low the VPP precharge keeps VPP at VDD or above.

## 7 Timing

The table below gives the actions within one slot in fast mode. In standby the dead-slot actions take the first and the last half period of the slot.

| Slot half | Phase slot | Dead slot |
|---|---|---|
| first 12.5 ns | recycling switch opens, the drivers drive the running half, its top-plate switches close at the start of the plate edge | top-plate switches open, drivers hold their levels, the comparators evaluate and latch |
| second 12.5 ns | transfer completes | the decision is registered on the falling edge; if the next phase runs and recycling is armed, the drivers three-state and the recycling switch closes |

The recycling switch closes at least 0.5 ns after both final-stage gates of both drivers are off, and the drivers drive at least 0.5 ns after it opens. The sequencer closes at 40 MHz after place and route by the stock OpenROAD flow, with its slack at the slow and fast corners in section 4.

## 8 Layout

The switch array is drawn by `layout/switch_array.py` with klayout.db and measures 290 x 305 um (88,395 um2). The four MIM capacitors take most of the area. The VPP switches with their switched n-wells and the VBB switches in one deep n-well sit on the left, with the recycling transmission gates between the capacitor pairs.

![Switch array](switch_array.png)

## 9 Plots

The plots are made by `scripts/plot_datasheet.py` from the runs of `make datasheet`, which runs each bench with `signoff sim` at one corner with no mismatch samples. Each title names its bench and corner and whether the switch array is extracted. The runs are listed below.

| Plot | Content | Bench | Corners |
|---|---|---|---|
| `startup_corners.png` | VPP and VBB from EN at 50 ns with 50 uA loads, windows shaded | startup | tt, ss_cold, ff_hot |
| `ripple_tt.png` | both rails in regulation from 0.3 to 1.4 us | regulate | tt |
| `load_step.png` | both loads 50 to 0 uA at 1.0 us and back at 2.0 us, transistors against the model | load_step, model | tt |
| `model_modes.png` | the model's whole scenario with every change of a pin or load marked | model | tt |
| `recycle_charge.png` | VDRV charge of five cycles with recycling on and five with it off | recycle | tt |

![Start-up at each corner](startup_corners.png)

![Regulation ripple at tt](ripple_tt.png)

![Load step, transistors and model](load_step.png)

![Model scenario](model_modes.png)

![Recycling charge per cycle](recycle_charge.png)

The load steps of the transistors and of the model are compared below, both at tt, from the runs of `make datasheet`. The model's loads are off from 4 to 5 us of its scenario, and the plot shifts that stretch onto the transistor step.

| Figure | Transistors, load_step | Model |
|---|---|---|
| highest VPP with the loads off | 3.059 V | 3.028 V |
| lowest VPP after the loads return | 2.974 V | 2.983 V |
| most negative VBB with the loads off | -1.052 V | -1.064 V |
| least negative VBB after the loads return | -0.976 V | -0.985 V |

## 10 Sign-off run

The figures of sections 4 and 5 are from the run given here.
