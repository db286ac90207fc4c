# whalepump

whalepump is a transistor-level SKY130 IP that generates both transfer-gate rails of a CMOS image sensor from a 1.7 to 1.9 V supply: VPP regulated at +3.0 V by a two-phase doubler (2 x 30 pF) and VBB at -1.0 V by a two-phase inverting pump (2 x 20 pF). In every dead slot the two antiphase bottom plates of each pump are shorted to mid-rail, so the plate drivers supply only the remaining half swing (charge recycling). A clocked comparator per rail makes the sequencer skip phases when the rail is beyond target.

## 1 Block diagram

```
 CLK EN STBY REC_EN REG_OFF
        |
   [sequencer, hd cells] --UP/DN--> [plate_driver x4] --> bottom plates --+
        |  \--gate enables--> [level_shift_hi x4 (0..VH)] ----------------+--> [switch_array] --> VPP, VBB
        |  \--gate enables--> [level_shift_lo x4 (VBB..VDD)] -------------+
        |<-- vpp_high -- [comparator_n] <- [divider_vpp] <- VPP
        |<-- vbb_low  -- [comparator_p] <- [divider_vbb] <- VREF, VBB
   [boost_supply]: VH = max(VDD, VPP)
```

## 2 Results

The table below gives the worst figure of each row over tt, ss_cold and ff_hot, from `.ci/run` in a clean clone on 2026-12-22, which ended SIGNOFF OPEN. Every figure comes from the schematic, since no extracted layout exists yet, and every analog block and the sequencer run as transistors. The window rows include six mismatch samples at each corner.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| lowest VPP after settling | 2.85 to 3.20 V | 2.951 V | tt sample 6 | met |
| highest VPP after settling | 2.85 to 3.20 V | 3.097 V | ss_cold sample 6 | met |
| most negative VBB after settling | -1.15 to -0.85 V | -1.073 V | ff_hot sample 3 | met |
| least negative VBB after settling | -1.15 to -0.85 V | -0.961 V | tt sample 5 | met |
| mean VPP, mean VBB at tt | 2.85 to 3.20 V, -1.15 to -0.85 V | 3.013 V, -1.029 V | tt | met |
| VPP settling from enable | 5 us | 1.65 us (tt), 1.25 us (ff_hot) | ss_cold stalls near 1.08 V | open |
| VBB settling from enable | 5 us | 0.45 us (tt), 0.46 us (ff_hot) | ss_cold run void | open |
| supply current, fast mode | 500 uA | 242.4 uA | tt | met |
| supply current, standby, 5 uA loads | 60 uA | 36.8 uA | tt | met |
| recycling charge ratio | 0.75 | 0.920 | tt | open |
| VPP ripple (stretch) | 120 mV | 98.7 mV | ss_cold | met |
| lowest VBB top plate minus VBB, regulation | -0.3 V | -0.217 V | ff_hot | met |
| VPP top plate over its well, start-up | 0.3 V | 0.666 V | ff_hot | open |
| break-before-make gaps of the plate driver | 0.5 ns | 1.03 ns (make) | ff_hot | met |

That `.ci/run` took 67.9 CPU-minutes (user plus system), 9.9 minutes on 8 cores.

The model, the sequencer's own sign-off benches, the drawn core and the planted faults are not built yet. Every open row and part stands in `signoff/pending` with its figure, the design failures met so far are in `doc/design_notes.md`, and the review findings with their runs are in `doc/design_review.rst`. `doc/regulate_tt.png` shows both rails in the regulate run at tt, as `make sim` writes it (schematic, the same run as the row figures).

## 3 Use

| Command | Action |
|---|---|
| `make` | synthesise the sequencer onto sky130_fd_sc_hd and write its SPICE netlist |
| `make sim` | regulate bench at tt, plot of VPP and VBB in `doc/regulate_tt.png` |
| `make check` | the test command: unit tests, the Icarus sequencer bench, and `signoff run` |

The project needs the `signoff` command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, the sky130A kit under `PDK_ROOT`, and Python with numpy, matplotlib and pytest.
