# whalepump dual-rail transfer-gate supply

## 1 Description

whalepump makes both transfer-gate rails of a CMOS image sensor in SKY130 from one 1.7 to 1.9 V supply. VPP is regulated at +3.0 V by a two-phase cross-coupled doubler with two 30 pF flying capacitors, and VBB at -1.0 V by a two-phase inverting pump with two 20 pF flying capacitors. Each rail carries 50 uA into 200 pF from -40 to 85 C.

A 40 MHz clock steps four 25 ns slots (phase A, dead, phase B, dead), so each pump cycles at 10 MHz. In a dead slot every top-plate switch is open and the top plates float. The recycling switch of each pump then shorts its two antiphase bottom plates, which meet near mid-rail, so the plate drivers supply only the remaining half swing. A clocked StrongARM comparator on each rail decides in every dead slot, and the sequencer skips the next phase of a pump whose rail is beyond target. In regulation nothing draws static bias current apart from the two sense dividers.

The generator contains the phase sequencer (SystemVerilog on sky130_fd_sc_hd), four tapered plate drivers, two recycling gate drivers, eight level shifters, the boosted drive supply, the drawn switch array with its four cap_mim_m3_1 capacitors, the two comparators with their res_xhigh_po dividers, a clock monitor, a supply monitor, the gate sense of the park, and the well ties of the park.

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
| CLK | input | 40 MHz | slot clock; no edge for the park delay parks the pumps |
| EN | input | VDD logic | enable, low resets the sequencer and parks the pumps |
| STBY | input | VDD logic | standby, each slot lasts four clock periods |
| REC_EN | input | VDD logic | high enables charge recycling |
| REG_OFF | input | VDD logic | test, high runs every phase regardless of the comparators |

STBY, REC_EN and REG_OFF are static pins. They must be driven in step with CLK and settle within 5 ns of a rising edge, as the timing constraints of the sequencer assume, because STBY is sampled by a single register that feeds the clock gates. EN may change at any time, since a synchroniser releases the reset.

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

The table below gives every row of the sign-off configuration at each corner. The figures are from `.ci/run` in a clean clone, as stated in section 11. The source column tells where each figure comes from. Rows on transistors simulate the whole generator with the switch array extracted from its layout (capacitance only) and every other block from its schematic, with estimated wire loads. A range at one corner spans the six fixed-seed mismatch samples of that corner. Rows that the specification states at typical have no entry at the other corners.

<!-- results table: begin, written by scripts/datasheet_tables.py -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| vpp_low | at least 2.85, at most 3.2 | V | 2.957 to 2.986 | 2.949 to 2.984 | 2.949 to 2.985 | transistors, extracted core |
| vpp_high | at least 2.85, at most 3.2 | V | 3.032 to 3.063 | 3.012 to 3.043 | 3.043 to 3.082 | transistors, extracted core |
| vbb_low | at least -1.15, at most -0.85 | V | -1.074 to -1.049 | -1.065 to -1.047 | -1.071 to -1.04 | transistors, extracted core |
| vbb_high | at least -1.15, at most -0.85 | V | -0.998 to -0.9662 | -0.9891 to -0.9716 | -0.991 to -0.9618 | transistors, extracted core |
| vpp_mean_typ | at least 2.85, at most 3.2 | V | 3.017 |  |  | transistors, extracted core |
| vbb_mean_typ | at least -1.15, at most -0.85 | V | -1.02 |  |  | transistors, extracted core |
| vpp_mean | at least 2.85, at most 3.2 | V | 3.017 | 3.006 | 3.021 | transistors, extracted core |
| vbb_mean | at least -1.15, at most -0.85 | V | -1.02 | -1.02 | -1.021 | transistors, extracted core |
| vpp_settle | at most 5 | us | 0.4803 | 0.5884 | 0.4277 | transistors, extracted core |
| vbb_settle | at most 5 | us | 0.4352 | 0.4799 | 0.4786 | transistors, extracted core |
| idd_fast | at most 500 | uA | 209 |  |  | transistors, extracted core |
| idd_standby | at most 60 | uA | 33.52 |  |  | transistors, extracted core |
| recycle_ratio | at most 0.75 |  | 0.8471 |  |  | transistors, extracted core |
| model_settle | at most 15 | % | 0.09722 | 0.4415 | 8.078 | model against transistors |
| logic_bench | at most 0 |  | 0 |  |  | RTL with the model |
| logic_reset | at most 0 |  | 0 |  |  | RTL with the model |
| flow_violations | at most 0 |  | 0 |  |  | routed sequencer |
| flow_setup_slack | at least 0 | ns | 0.5324 |  |  | routed sequencer |
| flow_hold_slack | at least 0 | ns | 0.125 |  |  | routed sequencer |
| vpp_ripple | at most 120 (stretch) | mV | 75.36 | 61.25 | 89.25 | transistors, extracted core |
| vpp_startup_low | at least 2.85, at most 3.2 | V | 2.85 | 2.85 | 2.85 | transistors, extracted core |
| vpp_startup_high | at least 2.85, at most 3.2 | V | 3.058 | 3.034 | 3.065 | transistors, extracted core |
| vbb_startup_low | at least -1.15, at most -0.85 | V | -1.059 | -1.056 | -1.062 | transistors, extracted core |
| vbb_startup_high | at least -1.15, at most -0.85 | V | -0.85 | -0.85 | -0.85 | transistors, extracted core |
| vbb_plate_regulate | at least -0.3 | V | -0.123 | -0.09211 | -0.1463 | transistors, extracted core |
| vbb_plate_startup | at least -0.3 | V | -0.2223 | -0.1832 | -0.2566 | transistors, extracted core |
| vbb_plate_park | at least -0.3 | V | -0.1159 | -0.06953 | -0.037 | transistors, extracted core |
| vpp_plate_regulate | at least -0.3 | V | 1.586 | 1.577 | 1.589 | transistors, extracted core |
| vpp_plate_startup | at least -0.3 | V | 0.7614 | 0.6802 | 0.7922 | transistors, extracted core |
| vpp_well_regulate | at most 0.3 | V | 0.06363 | 0.0459 | 0.09806 | transistors, extracted core |
| vpp_well_startup | at most 0.3 | V | 0.2051 | 0.1887 | 0.2411 | transistors, extracted core |
| bottom_plate_low_regulate | at least -0.3 | V | -0.02854 | -0.02564 | -0.03089 | transistors, extracted core |
| bottom_plate_high_regulate | at most 0.3 | V | 0.03355 | 0.03821 | 0.03091 | transistors, extracted core |
| bottom_plate_low_startup | at least -0.3 | V | -0.08938 | -0.09111 | -0.0863 | transistors, extracted core |
| bottom_plate_high_startup | at most 0.3 | V | 0.2416 | 0.2427 | 0.2367 | transistors, extracted core |
| bottom_plate_park_low | at least -0.3 | V | -0.1099 | -0.02982 | -0.04714 | transistors, extracted core |
| bottom_plate_park_high | at most 0.3 | V | 0.06463 | 0.151 | 0.0648 | transistors, extracted core |
| vh_margin_startup | at least -0.2 | V | -0.09441 | -0.07357 | -0.09152 | transistors, extracted core |
| vh_gap_regulate | at most 0.1 | V | 0.005984 to 0.005988 | 0.005057 to 0.005059 | 0.005596 to 0.005599 | block schematic |
| recycle_break_gap | at least 0.5 | ns | 1.236 | 1.525 | 1.01 | block schematic |
| recycle_make_gap | at least 0.5 | ns | 1.274 | 1.551 | 1.066 | block schematic |
| cmp_n_hold | at least 1 |  | 1 | 1 | 1 | block schematic |
| cmp_p_hold | at least 1 |  | 1 | 1 | 1 | block schematic |
| gate_sense_delay | at least 5 | ns | 16.82 | 19.03 | 15.96 | block schematic |
| gate_sense_vpp_level | at most 1.1 | V | 0.8742 | 1.014 | 0.745 | block schematic |
| gate_sense_vbb_level | at most 0.8 | V | 0.5782 | 0.6952 | 0.4594 | block schematic |
| clock_stop_recycling | at least 1 |  | 1 | 1 | 1 | transistors, extracted core |
| clock_stop_transfer | at least 1 |  | 1 | 1 | 1 | transistors, extracted core |
| en_fall_transfer | at least 1 |  | 1 | 1 | 1 | transistors, extracted core |
| vbb_plate_clock | at least -0.3 | V | -0.1411 | -0.1112 | -0.1673 | transistors, extracted core |
| vpp_plate_clock | at least -0.3 | V | 1.29 | 1.352 | 1.219 | transistors, extracted core |
| vpp_well_clock | at most 0.3 | V | 0.1031 | 0.07585 | 0.1606 | transistors, extracted core |
| bottom_plate_low_clock | at least -0.3 | V | -0.1156 | -0.1067 | -0.112 | transistors, extracted core |
| bottom_plate_high_clock | at most 0.3 | V | 0.1743 | 0.1681 | 0.1824 | transistors, extracted core |
| vbb_plate_ramp | at least -0.3 | V | -0.2469 | -0.2551 | -0.2743 | transistors, extracted core |
| vpp_plate_ramp | at least -0.3 | V | -3.953e-08 | -3.489e-08 | -4.375e-08 | transistors, extracted core |
| vpp_well_ramp | at most 0.3 | V | 0.2347 | 0.1883 | 0.2885 | transistors, extracted core |
| bottom_plate_low_ramp | at least -0.3 | V | -0.07779 | -0.08307 | -0.07071 | transistors, extracted core |
| bottom_plate_high_ramp | at most 0.3 | V | 0.2397 | 0.2439 | 0.24 | transistors, extracted core |
| vpp_recovery_clock_low | at most 5 | us | 0.1309 | 0.1353 | 0.08805 | transistors, extracted core |
| vpp_recovery_clock_high | at most 5 | us | 0 | 0 | 0 | transistors, extracted core |
| vbb_recovery_clock_low | at most 5 | us | 0.1317 | 0.1333 | 0.1314 | transistors, extracted core |
| vbb_recovery_clock_high | at most 5 | us | 0 | 0 | 0 | transistors, extracted core |
| vbb_switch_overlap | at most 0 | ns | 0 | 0 | 0 | transistors, extracted core |
| vpp_recovery_ramp | at most 5 | us | 0.5179 | 0.7966 | 0.3888 | transistors, extracted core |
| vbb_recovery_ramp | at most 5 | us | 0.5163 | 0.7391 | 0.4417 | transistors, extracted core |
| park_delay_low | at least 40, at most 100 | ns | 60.45 | 77.35 | 50.63 | block schematic |
| park_delay_high | at least 40, at most 100 | ns | 61.31 | 80.25 | 51.55 | block schematic |
| clk_release_low | at most 5 | ns | 0.5809 | 0.8488 | 0.4686 | block schematic |
| clk_release_high | at most 5 | ns | 0.7766 | 1.092 | 0.5897 | block schematic |
| clk_false_trips | at most 0 |  | 0 | 0 | 0 | block schematic |
| clk_midrail | at least 1 |  | 1 | 1 | 1 | block schematic |
| clk_monitor_idd_running | at most 1.5 | uA | 0.9129 | 0.8085 | 1.151 | block schematic |
| clk_monitor_idd_held | at most 1.5 | uA | 0.14 | 0.1034 | 0.1881 | block schematic |
| clk_ok_powerup | at most 0.17 | V | 0.04465 | 0.05488 | 0.0366 | block schematic |
| vpp_divider_ramp | at least -0.2, at most 0.2 | % | -0.02037 | -0.1181 | 0.1405 | block schematic |
| vbb_divider_ramp | at least -0.2, at most 0.2 | % | -0.008423 | -0.03668 | 0.03118 | block schematic |
| vdd_rise | at least 1.6, at most 1.68 | V | 1.637 to 1.654 | 1.635 to 1.65 | 1.639 to 1.656 | block schematic |
| vdd_fall | at least 1.55 | V | 1.575 to 1.578 | 1.575 to 1.58 | 1.574 to 1.58 | block schematic |
| vdd_hysteresis | at least 30 | mV | 62.23 to 75.3 | 60.24 to 69.19 | 64.29 to 75.99 | block schematic |
| trip_novref | at least 1.0, at most 1.58 | V | 1.347 to 1.393 | 1.486 to 1.523 | 1.252 to 1.262 | block schematic |
| trip_tracking | at least 1.0, at most 1.58 | V | 1.347 to 1.393 | 1.486 to 1.523 | 1.252 to 1.262 | block schematic |
| vdd_ok_low | at most 0.1 | V | 0.01848 to 0.02272 | 0.01792 to 0.01925 | 0.02617 to 0.04045 | block schematic |
| monitor_idd | at most 2.5 | uA | 1.477 to 1.573 | 1.245 to 1.342 | 1.783 to 1.88 | block schematic |
| monitor_chatter | at most 0 |  | 0 | 0 | 0 | block schematic |
| model_vpp_cross_2v0 | at most 5 | % | 0.1811 | 0.003506 | 1.23 | model against transistors |
| model_vpp_cross_2v5 | at most 5 | % | 1.168 | 1.143 | 1.864 | model against transistors |
| model_vpp_cross_2v85 | at most 5 | % | 0.09722 | 0.4415 | 0.8059 | model against transistors |
| model_vbb_cross_0v5 | at most 5 | % | 3.761 | 14.71 | 0.6336 | model against transistors |
| model_vbb_cross_0v85 | at most 5 | % | 0.2748 | 1.207 | 1.205 | model against transistors |
| model_vpp_max | at most 20 | mV | 9.784 | 3.697 | 11.38 | model against transistors |
<!-- results table: end -->

The recycling row is not met. Recycling halves at best the charge of the bottom plates and their parasitics, about 4.5 pC a cycle, while the switch gates and their level shifters draw about 5.6 pC a cycle from VH and VBB, which the pumps refill from VDRV. The charge budget and four recorded attempts (`doc/recycling/`) show the row out of reach, so it stays open with its best figure. The model's crossing of -0.5 V (VBB) misses its 5% at ss_cold (14.7%) and stands open too (section 5). The ripple row is a stretch goal, and it is met at every corner.

The start-up rows begin with both rails at 0 V. A parked VBB is not driven, and the VREF divider lifts it above ground until the p-well junctions of the VBB switches conduct, unless the load holds it at ground. A start from such a park fails vbb_plate_startup and bottom_plate_high_startup, and VBB settles later; the window, settling and current rows still hold (runs outside CI, design notes, section 9). Rows vdd_rise, vdd_fall and vdd_hysteresis are taken on the supply monitor's block bench with VDD ramping at 190 mV/us up and 50 mV/us down under 20 mV peak to peak of ripple at 2.5 MHz, so the comparator's delay adds to each trip (section 7).

The drawn switch array has its own sign-off. It has zero DRC errors in the KLayout and Magic decks, matches its schematic in LVS, and its VPP half delivers at least 100 uA into 3.0 V at 10 MHz at every corner (row vpp_pump_current, section 11).

## 5 Model

The real-number model `model/whalepump_model.sv` runs the product RTL of the sequencer with rails that respond to it. Each pump is described by the charge that one transfer delivers into a rail held at each of five levels. Between two levels this gives an open-circuit level Voc and an output resistance R per transfer, and each transfer shares the flying capacitance T / R (T = 50 ns) with the rail, so the rail steps by (Voc - V) C / (C + Crail). The step reaches the rail with the transfer's own time constant, the time in which a held-rail transfer moves 1 - 1/e of its charge. Loads and the sense strings discharge the rails between transfers. While VPP is below VDD the precharge switch pulls it up as a square-law device, at its saturated current and then in its triode region. Once VPP is above VDD the VH reservoir adds to the 200 pF of the VPP rail, and the boosted shifters draw their gate charge from VPP. Each divider tap follows a rail change at once with its fast ratio and settles to its DC ratio with one time constant, and each comparator decides after its delay on its tap against VREF plus its offset.

The model bench takes these parameters at each corner from block runs of the same corner: the switch array driven by the real plate drivers and level shifters at five fixed rail levels, the precharge switch into 200 pF with a current step that lifts VPP above VDD, the divider ramp, the divider and the comparator benches. It then runs the model and a transistor start-up of the whole generator, and compares them on VPP settling, on the times from enable to 2.0, 2.5 and 2.85 V (VPP) and -0.5 and -0.85 V (VBB), and on the highest VPP after settling. The table below gives the model's figures at each corner from the run of section 11, beside the transistor start-up of the same bench.

<!-- model table: begin, written by scripts/datasheet_tables.py -->
| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VPP settling, transistors | us | 0.4803 | 0.5884 | 0.4277 |
| VPP settling, model | us | 0.4799 | 0.5858 | 0.3932 |
| VPP settling error | % | 0.09722 | 0.4415 | 8.078 |
| VBB settling, transistors | us | 0.4352 | 0.4799 | 0.4786 |
| VBB settling, model | us | 0.4364 | 0.4453 | 0.4763 |
| VBB settling error | % | 0.2748 | 7.213 | 0.4774 |
| VPP pump open-circuit level, 2.8 to 3.2 V span | V | 3.589 | 3.386 | 3.795 |
| VPP pump output resistance, same span | kohm | 1.679 | 1.528 | 1.877 |
| VBB pump open-circuit level, -0.9 to -1.2 V span | V | -1.73 | -1.64 | -1.819 |
| VBB pump output resistance, same span | kohm | 2.363 | 2.193 | 2.622 |
| VPP precharge switch | ohm | 91.99 | 109.4 | 82.09 |
| VPP trip level, divider and comparator offset | V | 3 | 2.999 | 2.998 |
| VBB trip level, divider and comparator offset | V | -1.002 | -1.001 | -1.002 |
| VPP mean in regulation, 50 uA | V | 3.02 | 3.01 | 3.019 |
| VBB mean in regulation, 50 uA | V | -1.021 | -1.02 | -1.022 |
| VPP ripple, 50 uA | mV | 74.13 | 53.16 | 84.65 |
| VBB ripple, 50 uA | mV | 73.11 | 66.83 | 72.49 |
| highest VPP after a 50 to 0 uA step | V | 3.047 | 3.041 | 3.048 |
| most negative VBB after a 50 to 0 uA step | V | -1.062 | -1.057 | -1.065 |
| lowest VPP after a 0 to 50 uA step | V | 2.975 | 2.978 | 2.977 |
| least negative VBB after a 0 to 50 uA step | V | -0.9828 | -0.9836 | -0.9836 |
| lowest VPP in standby, 5 uA | V | 2.986 | 2.988 | 2.982 |
| least negative VBB in standby, 5 uA | V | -0.9926 | -0.9941 | -0.9924 |
| highest VPP after 1 us of REG_OFF, 50 uA | V | 3.405 | 3.235 | 3.56 |
| most negative VBB after 1 us of REG_OFF, 50 uA | V | -1.521 | -1.456 | -1.557 |
| VPP 2 us after EN falls, 50 uA | V | 2.523 | 2.524 | 2.601 |
| VBB 2 us after EN falls, 50 uA | V | -0.516 | -0.5201 | -0.5515 |
<!-- model table: end -->

The model predicts VPP settling within 8.1% at every corner (ff_hot the worst), against the 15% of the specification, and the highest VPP after settling within 11.4 mV. Its crossing times agree within 3.8% at tt and ff_hot and within 1.2% at ss_cold except the crossing of -0.5 V (VBB), which is 14.7% off at ss_cold: the first VBB transfers after enable deliver more than the held-level characterisation says. Its cause has not been found, and the row stands open. The model parks as the transistors do, on EN low, on a clock without an edge for 60 ns and while its VDD is below 1.64 V (1.60 V falling), and its gate sense closes the charge and ground switches 10 ns into the park. These are typical figures of the monitors' block benches, fixed in the model rather than taken from each corner.

## 6 Modes

The modes of the generator are given below.

| Mode | Pins | Behaviour |
|---|---|---|
| Fast | EN high, STBY low | slots of 25 ns, each pump transfers at up to 20 MHz, skipping while its rail is beyond target |
| Standby | EN high, STBY high | slots of 100 ns, the slot registers clock-gated, 5 uA loads at most |
| Regulation off | REG_OFF high | every phase runs, the rails rise toward their open-circuit levels |
| Recycling off | REC_EN low | the drivers hold their plates through the dead slots |
| Park | EN low, CLK without an edge for the park delay, or VDD below its threshold (section 7) | output switches open, charge and ground switches closed, VPP bottom plates low, VBB bottom plates high; VBB is not driven |

After EN rises, the sequencer opens the charge and ground switches on the second clock edge, holds every top-plate switch open through the next clock, and starts phase A on the fourth edge. Each pump starts with recycling off and enables it after its comparator first reports the rail beyond target, so that no top plate is pushed beyond its rail while the rails are low. With EN low the VPP precharge keeps VPP at VDD or above.

## 7 Power-up and clock loss

The generator parks its pumps (section 6) when EN is low, when CLK has had no edge for the park delay, and while VDD is below its rising threshold. Two monitors on VDD report the last two conditions, and the three causes share one asynchronous reset of the sequencer. The park is entered in two steps. Every top-plate switch and recycling switch opens at once and the drivers take their park levels, and the charge and ground switches close only when a gate sense reports all four output-switch gates at their off levels, after its own enable delay. No clock is needed for either step. Outside the park the monitors draw their bias and touch no top plate.

The thresholds and delays are listed below, from the block benches of the run in section 11, on schematics. A range spans the corners, and with mismatch the six fixed-seed samples of each corner.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| park delay, CLK held low | 60.5 | 77.4 | 50.6 | ns |
| park delay, CLK held high | 61.3 | 80.2 | 51.5 | ns |
| CLK_OK release after the first CLK edge | 0.58 to 0.78 | 0.85 to 1.09 | 0.47 to 0.59 | ns |
| gate sense enable delay | 16.8 | 19.0 | 16.0 | ns |
| VDD rising threshold, 190 mV/us ramp, with mismatch | 1.637 to 1.654 | 1.635 to 1.650 | 1.639 to 1.656 | V |
| VDD falling threshold, 50 mV/us ramp with 20 mV of ripple, with mismatch | 1.575 to 1.578 | 1.575 to 1.580 | 1.574 to 1.580 | V |
| VDD_OK rise with VREF at 0 V, with mismatch | 1.35 to 1.39 | 1.49 to 1.52 | 1.25 to 1.26 | V |
| clock monitor current, clock running | 0.91 | 0.81 | 1.15 | uA |
| supply monitor current at 1.9 V, with mismatch | 1.48 to 1.57 | 1.24 to 1.34 | 1.78 to 1.88 | uA |

On a slow ramp the trips are set by the string (1.625 V rising, 1.600 V falling), so the static hysteresis is 25 mV, below the 30 mV target (block schematic, ramps of 2 to 4 mV/us outside CI, design notes, section 9).

After the clock returns or VDD passes its rising threshold, the sequencer waits three slot clocks and then starts as from EN, with LOCK low and recycling off until each rail first reaches its target. CLK must be free of runt pulses and extra edges, which the monitor cannot tell from a clock. VREF must be valid before VDD reaches 1.55 V, since a missing reference reads as a low threshold. Without it a second detector built on transistor thresholds still holds the park until VDD reaches the figure in the table. VDRV must ramp with VDD. A comparator that reports a rail beyond target by mistake cannot stall a pump, because four reports in a row inside target (0.2 us in fast mode, 0.8 us in standby) clear that pump's lock and recycling until its next report beyond target.

The whole generator was run on transistors in two benches, with the switch array extracted and every other block on its schematic. The clock_stop bench holds CLK low for 1.2 us from the second half of a dead slot with both recycling switches closed, restarts it, holds it high for 0.3 us from the start of a phase slot with a VBB transfer, restarts it, and drops EN 2 ns into a VBB transfer. The supply_ramp bench ramps VDD and VDRV from zero to their level in 1 us with EN and REC_EN tied to VDD and the loads ramping with the supply. Both load each rail with 50 uA and 200 pF. Their figures are listed below.

| Figure | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| supply current while parked by a stopped clock | 3.69 | 2.76 | 7.60 | | uA |
| lowest VPP at the end of the 1.2 us stop | 2.751 | 2.759 | 2.774 | | V |
| VPP back in its window after the clock returns | 0.131 | 0.135 | 0.088 | 5 | us |
| VBB back in its window after the clock returns | 0.132 | 0.133 | 0.131 | 5 | us |
| VBB top plate from VBB, clock stops and EN fall | -0.141 | -0.111 | -0.167 | -0.3 | V |
| VPP top plate over its well, clock stops and EN fall | 0.103 | 0.076 | 0.161 | 0.3 | V |
| ground and output switch of one VBB capacitor both on | 0 | 0 | 0 | 0 | ns |
| VDD at which the park releases, 1 us ramp | 1.800 | 1.700 | 1.814 | | V |
| VPP in its window after the end of the ramp | 0.518 | 0.797 | 0.389 | 5 | us |
| VBB in its window after the end of the ramp | 0.516 | 0.739 | 0.442 | 5 | us |
| VBB top plate from VBB, from zero supply with VBB at 0 V | -0.247 | -0.255 | -0.274 | -0.3 | V |
| VPP top plate over its well, from zero supply with VBB at 0 V | 0.235 | 0.188 | 0.289 | 0.3 | V |

On a 1 us ramp the supply monitor releases only at about the end of the ramp, because its comparator and reference-free detector respond within a few hundred nanoseconds, which is the safe direction. The slower ramps of `make ramps` (10 us, outside CI) fail the VBB top-plate row at tt and ss_cold, as taken up in the design notes, section 9. The plots below are from the tt runs of the sign-off run in section 11.

![Clock stops at tt](clock_stop_tt.png)

![Supply ramp at tt](supply_ramp_tt.png)

## 8 Timing

The table below gives the actions within one slot in fast mode. In standby the dead-slot actions take the first and the last half period of the slot.

| Slot half | Phase slot | Dead slot |
|---|---|---|
| first 12.5 ns | recycling switch opens, the drivers drive the running half, its top-plate switches close at the start of the plate edge | top-plate switches open, drivers hold their levels, the comparators evaluate and latch |
| second 12.5 ns | transfer completes | the decision is registered on the falling edge; if the next phase runs and recycling is armed, the drivers three-state and the recycling switch closes |

The recycling switch closes at least 0.5 ns after both final-stage gates of both drivers are off, and the drivers drive at least 0.5 ns after it opens. The sequencer closes at 40 MHz after place and route by the stock OpenROAD flow, with its slack at the slow and fast corners in section 4.

## 9 Layout

The switch array is drawn by `layout/switch_array.py` with klayout.db and measures 290 x 305 um (88,395 um2). The four MIM capacitors take most of the area. The VPP switches with their switched n-wells and the VBB switches in one deep n-well sit on the left, with the recycling transmission gates between the capacitor pairs.

Every figure from the extracted switch array sees flying capacitors about 4% larger than silicon will have them (3.7% at ss_cold, 4.7% at ff_hot). The kit's Magic technology file orders the MIM plane after metal4, so Magic adds the whole metal4-over-metal3 overlap across each MIM unit (52 fF on a 25 x 25 um unit) to the device itself. An extraction with the plane ordered correctly (`make mim-check`, outside CI) changed the VPP pump current at ss_cold by 0.4% and start-up settling by under 1% (design notes, section 8).

![Switch array](switch_array.png)

## 10 Plots

The plots are made by `scripts/plot_datasheet.py` from the runs of `make datasheet` in the work tree on 2026-12-23 at commit fbe9c86, which runs each bench with `signoff sim` at one corner with no mismatch samples. Each title names its bench and corner and whether the switch array is extracted. The runs are listed below.

| Plot | Content | Bench | Corners |
|---|---|---|---|
| `startup_corners.png` | VPP and VBB from EN at 50 ns with 50 uA loads, windows shaded | startup | tt, ss_cold, ff_hot |
| `ripple_tt.png` | both rails in regulation from 0.3 to 1.4 us | regulate | tt |
| `load_step.png` | both loads 50 to 0 uA at 1.0 us and back at 2.0 us, transistors against the model | load_step, model | tt |
| `model_modes.png` | the model's whole scenario with every change of a pin or load marked | model | tt |
| `recycle_charge.png` | VDRV charge of five cycles with recycling on and five with it off | recycle | tt |
| `clock_stop_tt.png` | both rails through the two clock stops and the EN fall, shaded while CLK_OK is low | clock_stop | tt |
| `supply_ramp_tt.png` | VDD, VPP and VBB through a 1 us supply ramp and the start-up, shaded while VDD_OK is low | supply_ramp | tt |

![Start-up at each corner](startup_corners.png)

![Regulation ripple at tt](ripple_tt.png)

![Load step, transistors and model](load_step.png)

![Model scenario](model_modes.png)

![Recycling charge per cycle](recycle_charge.png)

The clock_stop and supply_ramp plots were drawn by the same script from the tt run folders of the `.ci/run` of commit 36d4b79 (section 11), not from `make datasheet`, which draws them from its own runs of those benches.

The load steps of the transistors and of the model are compared below, both at tt, from the runs of `make datasheet` in the work tree on 2026-12-23 at commit fbe9c86, with the switch array extracted and every other block on its schematic. The model's loads are off from 4 to 5 us of its scenario, and the plot shifts that stretch onto the transistor step.

| Figure | Transistors, load_step | Model |
|---|---|---|
| highest VPP with the loads off | 3.058 V | 3.035 V |
| lowest VPP after the loads return | 2.972 V | 2.976 V |
| most negative VBB with the loads off | -1.052 V | -1.058 V |
| least negative VBB after the loads return | -0.975 V | -0.983 V |

## 11 Sign-off run

The figures of sections 4, 5 and 7 are from `.ci/run` at commit 36d4b79, run on 2026-12-23 in a clean clone with the locked limits beside it and an empty HOME. One other simulation (an 11 CPU-minute supply ramp) shared the machine for part of it. The run and its results are summarised below.

| Item | Result |
|---|---|
| exit status | 0 |
| unit tests | 120 passed |
| Icarus benches around the model | failures 0, reset_unknowns 0 |
| `signoff run signoff/switch_array.toml` | SIGNOFF PASS: DRC clean in both decks, LVS match, the planted layout fault caught by LVS |
| `signoff run signoff/whalepump.toml` | SIGNOFF OPEN: 88 of 90 spec items met; recycle_ratio out of reach (0.847), model_vbb_cross_0v5 open at ss_cold (14.7%); the four planted faults caught; locked limits equal |
| CPU time | 177.6 CPU-minutes (176.2 user, 1.4 system), over the 130-minute budget |
| wall time | 35.4 minutes on 8 cores |

A later `.ci/run` of commit d756754, which changed documents only, ran on 2026-12-24 in a clean clone with an empty HOME and nothing else on the machine. It exited 0 with the same verdicts, 120 unit tests passed, and every table figure of sections 4 and 5 equal to the run above, as `scripts/datasheet_tables.py` rewrote them. It took 341.0 CPU-minutes (339.2 user, 2.0 system) and 60.8 minutes on 8 cores, over the 150-minute budget of the project.
