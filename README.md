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

The figures below come from the schematic (no extracted layout exists yet). The whole `signoff run` had not finished when this table was written, so only the runs named here are reported.

| Figure | Value | Run |
|---|---|---|
| VPP in regulation, tt | 2.97 to 3.05 V, mean 3.01 V | regulate deck at tt, 1.5 us run, window 0.5 to 1.5 us, schematic |
| VBB in regulation, tt | -1.07 to -0.98 V, mean -1.03 V | same run |
| lowest VBB top plate minus VBB, tt | -0.18 V | same run |
| comparator offset sigma, tt | 3.9 mV (n), 4.3 mV (p) | comparator block benches, 30 mismatch samples, schematic |
| sequencer supply current, tt | 35 uA fast, 13.5 uA standby | sequencer_gates block bench, schematic |

Open rows are listed in `signoff/pending`.

## 3 Use

| Command | Action |
|---|---|
| `make` | synthesise the sequencer onto sky130_fd_sc_hd and write its SPICE netlist |
| `make sim` | regulate bench at tt, plot of VPP and VBB in `doc/regulate_tt.png` |
| `make check` | the test command: unit tests, the Icarus sequencer bench, and `signoff run` |

The project needs the `signoff` command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, the sky130A kit under `PDK_ROOT`, and Python with numpy, matplotlib and pytest.
