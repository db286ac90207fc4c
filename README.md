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
   [clock_monitor] CLK -> clk_ok, [supply_monitor] VDD, VREF -> vdd_ok: park the pumps
   [gate_sense]: output gates off -> second step of the park; [well_park]: VPP wells held up in park
```

The switch array (four MIM capacitors, the top-plate switches and the recycling switches) is drawn by `layout/switch_array.py`. It measures 290 x 305 um (88,395 um2), and `doc/switch_array.png` shows it.

## 2 Results

The datasheet, `doc/datasheet.md`, gives every row at every corner, the model and its agreement with the transistors, the modes, the timing, the layout and the plots. The table below gives the worst figure of the main rows over tt, ss_cold and ff_hot from the run named under it. In the generator runs the switch array is the netlist extracted from its layout (capacitance only), and every other block and the sequencer run as transistors from their schematics. The window rows include six mismatch samples at each corner.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| lowest VPP after settling | 2.85 to 3.20 V | 2.943 V | ss_cold, mismatch | transistors | met |
| highest VPP after settling | 2.85 to 3.20 V | 3.077 V | ff_hot, mismatch | transistors | met |
| most negative VBB after settling | -1.15 to -0.85 V | -1.073 V | ff_hot, mismatch | transistors | met |
| least negative VBB after settling | -1.15 to -0.85 V | -0.966 V | ss_cold, mismatch | transistors | met |
| VPP settling from enable | 5 us | 0.610 us | ss_cold | transistors | met |
| VBB settling from enable | 5 us | 0.455 us | ss_cold | transistors | met |
| highest VPP after its first entry, start-up | 2.85 to 3.20 V | 3.069 V | ff_hot | transistors | met |
| supply current, fast mode | 500 uA | 203.5 uA | tt | transistors | met |
| supply current, standby, 5 uA loads | 60 uA | 30.4 uA | tt | transistors | met |
| recycling charge ratio | 0.75 | 0.843 | tt | transistors | open, out of reach |
| model VPP settling against transistors | 15% | 1.00% | ss_cold | model | met |
| model crossing times against transistors | 5% | 9.89% (VPP at 2.5 V) | ss_cold | model | open at ss_cold |
| divider tap 100 ns after a ramp | 0.2% | 0.141% | ff_hot | block schematic | met |
| sequencer bench failures, unknowns after reset | 0, 0 | 0, 0 | Icarus | RTL with the model | met |
| routed sequencer: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.909 ns, 0.128 ns | slow and fast corners | OpenROAD flow | met |
| VPP ripple (stretch) | 120 mV | 88.3 mV | ff_hot | transistors | met |
| VBB top plate from VBB, start-up | -0.3 V | -0.255 V | ff_hot | transistors | met |
| VPP top plate over its well, start-up | 0.3 V | 0.238 V | ff_hot | transistors | met |
| current the drawn VPP pump delivers into 3.0 V | 100 uA | 191.6 uA | ss_cold | extracted switch array | met |

The figures above are from `.ci/run` at commit ab79c8b, before the park on clock loss and low supply. The last run, of commit 36d4b79 in a clean clone with an empty HOME on 2026-12-23, exited 0 with SIGNOFF PASS for the switch array and SIGNOFF OPEN for the generator: 88 of its 90 rows met and its four planted faults caught. The two open rows stand in `signoff/pending`: the recycling ratio (0.847, out of reach by the charge budget and four recorded attempts in `doc/recycling/`) and the model's VBB crossing of -0.5 V at ss_cold (14.7%). In that run, on transistors with the switch array extracted and every other block on its schematic, VPP ranged 2.949 to 3.082 V and VBB -1.074 to -0.962 V with mismatch, idd_fast was 209.0 uA and idd_standby 33.5 uA. A stopped clock parks the pumps within 50.6 to 80.2 ns, a supply ramp holds them parked until VDD reaches 1.64 V, and every top plate stays within 0.3 V at every corner in both benches, which start with VBB at -1.02 V (clock_stop) or at 0 V (supply_ramp), not from a park in which VBB has floated above ground (datasheet, section 7). The run took 177.6 CPU-minutes and 35.4 minutes on 8 cores, over the 130-minute budget. A later run of commit d756754 (documents changed only) in a clean clone with an empty HOME on 2026-12-24 exited 0 with every figure equal, and took 341.0 CPU-minutes and 60.8 minutes on 8 cores, over the 150-minute budget of the project. A 10 us supply ramp, run outside CI on transistors with the switch array extracted, takes a VBB top plate 0.849 V below VBB at ss_cold and 0.62 V below it at tt, because VBB floats above ground while the pumps stay parked; it is open (`doc/design_notes.md`, section 9). The monitors' thresholds and delays come from their block benches on schematics in the same run.

Every project excursion row lies inside its limit at every corner in its bench, at least 30 mV inside except vbb_plate_ramp (25.7 mV) and vpp_well_ramp (11.5 mV), both at ff_hot on transistors in the run of 36d4b79; a start from a park in which VBB has floated above ground fails the VBB top-plate row (datasheet, section 4). The extraction counts each MIM capacitor about 4% high, because the kit's Magic technology file orders the MIM plane after metal4 (`make mim-check`, design notes, section 8). The design failures met so far are in `doc/design_notes.md`, and the review findings with their runs are in `doc/design_review.rst`. `doc/regulate_tt.png` shows both rails in the regulate run at tt, as `make sim` writes it.

## 3 Use

The main job is `make sim`, and the tests are `make check`. Each does its own set-up on a fresh machine: `make setup`, a prerequisite of both, installs the Python packages that the scripts import, and the views that the benches simulate are built first. The other targets are listed below.

| Command | Action |
|---|---|
| `make` | synthesise the sequencer onto sky130_fd_sc_hd, write its SPICE netlist, and draw the switch array |
| `make sim` | regulate bench at tt, plot of VPP and VBB in `doc/regulate_tt.png` |
| `make check` | the test command: unit tests, the Icarus sequencer benches around the model, and `signoff run` on the switch array and on the generator |
| `make datasheet` | bench runs of the datasheet plots and the plots in `doc/` (datasheet, section 10) |
| `make tables` | the datasheet's results and model tables from the last `signoff run` of the generator |
| `make layout` | draw the switch array into `build/gds/switch_array.gds` and its picture `doc/switch_array.png` |
| `make flow` | place and route the sequencer with the OpenROAD flow into `build/flow` and print its violations and worst slacks |
| `make crossings` | block benches, regulate and startup at four crossed corners, outside CI (`doc/design_notes.md`, section 5) |
| `make ramps` | the supply_ramp bench with a 10 us ramp at tt, ss_cold and ff_hot, outside CI (`doc/design_notes.md`, section 9) |
| `make mim-check` | the switch array extracted with the MIM plane ordered correctly, and the pump and startup benches at ss_cold on it, outside CI, through `signoff/variants/mim_corrected.toml` |

The project needs the `signoff` command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, Magic, Netgen, OpenROAD with its flow scripts under `FLOW_HOME`, KLayout, the sky130A kit under `PDK_ROOT`, Python 3 (`make setup` installs numpy, matplotlib and pytest where they are missing), and a Python with the klayout module in `PYTHON_EXE` (otherwise `make setup` installs klayout).
