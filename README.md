# whalepump

whalepump is a transistor-level SKY130 IP that generates both transfer-gate rails of a CMOS image sensor from a 1.7 to 1.9 V supply: VPP regulated at +3.0 V by a two-phase doubler (2 x 30 pF) and VBB at -1.0 V by a two-phase inverting pump (2 x 20 pF). In every dead slot the two antiphase bottom plates of each pump are shorted to mid-rail, so the plate drivers supply only the remaining half swing (charge recycling). A clocked comparator per rail makes the sequencer skip phases when the rail is beyond target.

## 1 Block diagram

```
 CLK EN STBY REC_EN REG_OFF
        |
   [sequencer, hd cells] --UP/DN--> [plate_driver x4] --> bottom plates --+
        |  \--rec--> [recycle_driver x2] --------------------------------+
        |  \--gate enables--> [level_shift_hi x4 (0..VH)] ----------------+--> [switch_array] --> VPP, VBB
        |  \--gate enables--> [level_shift_lo x4 (VBB..VDD)] -------------+
        |<-- vpp_high -- [comparator_n] <- [divider_vpp] <- VPP
        |<-- vbb_low  -- [comparator_p] <- [divider_vbb] <- VREF, VBB
   [boost_supply]: VH = max(VDD, VPP), VPP precharge to VDD at enable
```

The switch array (four MIM capacitors, the top-plate switches and the recycling switches) is drawn by `layout/switch_array.py`. It measures 290 x 305 um (88,395 um2), and `doc/switch_array.png` shows it.

## 2 Results

The table below gives the worst figure of each row over tt, ss_cold and ff_hot, from `.ci/run` in a clean clone on 2026-12-22. That run ended SIGNOFF PASS for the switch array and SIGNOFF OPEN for the generator. In the generator runs the switch array is the netlist extracted from its layout (capacitance only), and every other block and the sequencer run as transistors from their schematics. The window rows include six mismatch samples at each corner.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| lowest VPP after settling | 2.85 to 3.20 V | 2.907 V | ss_cold sample 2 | met |
| highest VPP after settling | 2.85 to 3.20 V | 3.155 V | ss_cold sample 4 | met |
| most negative VBB after settling | -1.15 to -0.85 V | -1.078 V | ff_hot sample 4 | met |
| least negative VBB after settling | -1.15 to -0.85 V | -0.948 V | tt sample 4 | met |
| mean VPP, mean VBB at tt | 2.85 to 3.20 V, -1.15 to -0.85 V | 3.041 V, -1.022 V | tt | met |
| VPP settling from enable | 5 us | 0.609 us | ss_cold | met |
| VBB settling from enable | 5 us | 0.454 us | ss_cold | met |
| supply current, fast mode | 500 uA | 216.7 uA | tt | met |
| supply current, standby, 5 uA loads | 60 uA | 31.2 uA | tt | met |
| recycling charge ratio | 0.75 | 0.849 | tt | open |
| VPP ripple (stretch) | 120 mV | 154.5 mV | tt | missed |
| VBB top plate from VBB, start-up | -0.3 V | -0.295 V | ss_cold | met |
| VPP top plate over its well, start-up | 0.3 V | 0.267 V | ff_hot | met |
| bottom plates beyond VSS and VDRV, start-up | -0.3 V, 0.3 V | -0.134 V, 0.241 V | ss_cold, tt | met |
| VH under the higher of VDD and VPP, start-up | -0.2 V | -0.088 V | ss_cold | met |
| break-before-make gaps of the plate driver | 0.5 ns | 1.01 ns (break) | ff_hot | met |
| current the drawn VPP pump delivers into 3.0 V | 100 uA | 191.6 uA | ss_cold | met |

The switch array had zero DRC errors in the KLayout and Magic decks and matched its schematic in LVS. That `.ci/run` took 51.5 CPU-minutes (user plus system) and 7.9 minutes on 8 cores.

The VPP ripple row is a stretch goal. It reached 154.5 mV at tt, where transfers in three cycles running and one more 150 ns later carried VPP from 2.975 V to 3.149 V, and 107 and 89 mV at ss_cold and ff_hot. The recycling row stays open. Its charge budget and three recorded attempts are in `doc/design_notes.md`, and they show that the switch gates alone keep the ratio near 0.80. The model, the sequencer's logic bench and the planted faults are not built yet. Every open row and part is listed in `signoff/pending`. The design failures met so far are in `doc/design_notes.md`, and the review findings with their runs are in `doc/design_review.rst`. `doc/regulate_tt.png` shows both rails in the regulate run at tt, as `make sim` writes it.

The sequencer is also placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd at 40 MHz, and its bench `sequencer_flow` times the routed block with the flow's SPEF, one Liberty corner at a time, with a 5% derate. The SDC holds every output to 5 ns from the clock edge that launches it and gives the comparator decisions 8 ns after the rising edge, ahead of their sampling at the falling edge. One run of that bench alone (`signoff sim` at tt, not a clean-clone run) gave the figures below in 1.8 CPU-minutes.

| Row | Limit | Figure | Where |
|---|---|---|---|
| detailed-route DRC and antenna violations | 0 | 0 | routed block |
| worst setup slack | 0 ns | 0.909 ns | ss_100C_1v60, cmp_clk register to p_up2 |
| worst hold slack | 0 ns | 0.128 ns | ff_n40C_1v95, reset release to the prescaler (removal) |

## 3 Datasheet plots

`make datasheet` runs the benches of the plots with `signoff sim`, one corner each and no mismatch samples, two at once, into `build/datasheet`. `scripts/plot_datasheet.py` then draws the plots in `doc/` from those run folders. In every transistor run the switch array is the netlist extracted from its layout, and each plot title names the netlist as read from the run's own cells. The whole target took 17.6 CPU-minutes (user plus system) and 9.8 minutes on the shared 8-core machine.

The plots and the runs they are drawn from are listed below.

| Plot | Content | Bench | Corners |
|---|---|---|---|
| `doc/startup_corners.png` | VPP and VBB from EN at 50 ns with 50 uA loads, windows shaded | startup | tt, ss_cold, ff_hot |
| `doc/ripple_tt.png` | both rails in regulation from 0.3 to 1.4 us, with the peak-to-peak figure of the regulate bench | regulate | tt |
| `doc/load_step.png` | both loads 50 to 0 uA at 1.0 us and back at 2.0 us, transistors against the model | load_step, model | tt |
| `doc/model_modes.png` | the model's whole scenario with every change of a pin or load marked | model | tt |
| `doc/recycle_charge.png` | VDRV charge of five cycles with recycling on and five with it off | recycle | tt |

The model keeps its loads off for 2 us (4 to 6 us of its scenario) and the load_step bench for 1 us. The load-step plot therefore shows the model from 4.0 to 5.0 us and from 6.0 to 8.0 us, each stretch shifted onto its transistor step. The load_step bench prints the rail extremes after each step, and the model bench prints the same extremes over its whole stretches. Both are given in the table below.

| Figure | Transistors | Model |
|---|---|---|
| highest VPP with the loads off | 3.060 V | 3.028 V |
| lowest VPP after the loads return | 2.974 V | 2.984 V |
| most negative VBB with the loads off | -1.052 V | -1.064 V |
| least negative VBB after the loads return | -0.980 V | -0.986 V |

## 4 Use

| Command | Action |
|---|---|
| `make` | synthesise the sequencer onto sky130_fd_sc_hd and write its SPICE netlist |
| `make sim` | regulate bench at tt, plot of VPP and VBB in `doc/regulate_tt.png` |
| `make datasheet` | bench runs of the datasheet plots and the plots in `doc/` (section 3) |
| `make layout` | draw the switch array into `build/gds/switch_array.gds` and its picture `doc/switch_array.png` |
| `make flow` | place and route the sequencer with the OpenROAD flow into `build/flow` and print its violations and worst slacks |
| `make crossings` | block benches at four crossed corners, outside CI (`doc/design_notes.md`, section 5) |
| `make check` | the test command: unit tests, the Icarus sequencer bench, and `signoff run` on the switch array and on the generator |

The project needs the `signoff` command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, Magic, Netgen, OpenROAD with its flow scripts under `FLOW_HOME`, KLayout, the sky130A kit under `PDK_ROOT`, Python with numpy, matplotlib and pytest, and a Python with the klayout module in `PYTHON_EXE`.
