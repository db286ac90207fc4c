* ============================================================================
* switch_array.spice            flying capacitors, top-plate and recycling switches
* ============================================================================
* Capacitor ports are top plate first. The bottom plate (metal 3) is the driven
* plate, and its parasitic to substrate comes from the extracted layout.

.subckt switch_array PB1 PB2 NB1 NB2 PT1 PT2 NT1 NT2 PW1 PW2
+ PCG1 PCG2 POG1 POG2 NGG1 NGG2 NOG1 NOG2 PREC PRECB NREC NRECB
+ VPP VBB VDD VDRV VSS

* VPP capacitor 1, 24 units of 25 x 25 um
XCP1_00 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_01 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_02 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_03 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_04 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_05 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_06 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_07 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_08 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_09 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_10 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_11 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_12 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_13 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_14 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_15 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_16 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_17 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_18 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_19 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_20 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_21 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_22 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP1_23 PT1 PB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VPP capacitor 2, 24 units of 25 x 25 um
XCP2_00 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_01 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_02 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_03 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_04 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_05 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_06 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_07 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_08 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_09 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_10 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_11 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_12 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_13 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_14 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_15 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_16 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_17 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_18 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_19 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_20 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_21 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_22 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2_23 PT2 PB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VBB capacitor 1, 16 units of 25 x 25 um
XCN1_00 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_01 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_02 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_03 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_04 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_05 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_06 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_07 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_08 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_09 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_10 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_11 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_12 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_13 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_14 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN1_15 NT1 NB1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VBB capacitor 2, 16 units of 25 x 25 um
XCN2_00 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_01 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_02 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_03 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_04 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_05 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_06 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_07 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_08 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_09 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_10 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_11 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_12 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_13 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_14 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2_15 NT2 NB2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VPP charge switch 1, native
XMC11   VDD   PCG1  PT1   VSS   sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6  $ R x C near 3 ns at ss_cold, about 1.2 V of overdrive
XMC12   VDD   PCG1  PT1   VSS   sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6

* VPP output switch 1, well at max(top, VPP)
XMO11   PT1   POG1  VPP   PW1   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ R x C near 3 ns at ss_cold
XMO12   PT1   POG1  VPP   PW1   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMW11   PT1   VPP   PW1   PW1   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well to top plate when it is higher
XMW12   VPP   PT1   PW1   PW1   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well to VPP when it is higher
XMW13   PT1   POG1  PW1   PW1   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ well follows a fast top plate while its output switch is on; 8 um left it 0.28 V behind at ff_hot start-up

* VPP charge switch 2, native
XMC21   VDD   PCG2  PT2   VSS   sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6  $ R x C near 3 ns at ss_cold, about 1.2 V of overdrive
XMC22   VDD   PCG2  PT2   VSS   sky130_fd_pr__nfet_05v0_nvt w=50 l=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6

* VPP output switch 2, well at max(top, VPP)
XMO21   PT2   POG2  VPP   PW2   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ R x C near 3 ns at ss_cold
XMO22   PT2   POG2  VPP   PW2   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMW21   PT2   VPP   PW2   PW2   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well to top plate when it is higher
XMW22   VPP   PT2   PW2   PW2   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well to VPP when it is higher
XMW23   PT2   POG2  PW2   PW2   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ well follows a fast top plate while its output switch is on; 8 um left it 0.28 V behind at ff_hot start-up

* VBB ground switch 1, deep n-well, p-well at VBB
XMG11   NT1   NGG1  VSS   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ body at VBB raises Vt, sized for 3 ns at ss_cold
XMG12   NT1   NGG1  VSS   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* VBB output switch 1
XMN11   NT1   NOG1  VBB   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ R x C under 2 ns at ff_hot keeps the top plate above VBB - 0.3 V
XMN12   NT1   NOG1  VBB   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* VBB ground switch 2, deep n-well, p-well at VBB
XMG21   NT2   NGG2  VSS   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ body at VBB raises Vt, sized for 3 ns at ss_cold
XMG22   NT2   NGG2  VSS   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* VBB output switch 2
XMN21   NT2   NOG2  VBB   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ R x C under 2 ns at ff_hot keeps the top plate above VBB - 0.3 V
XMN22   NT2   NOG2  VBB   VBB   sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Recycling switches
* The top plates float while these close, so each bottom plate carries only its
* parasitic and a small gate shares it within a few ns.
XMRPN   PB1   PREC  PB2   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRPP   PB1   PRECB PB2   VDRV  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRNN   NB1   NREC  NB2   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRNP   NB1   NRECB NB2   VDRV  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends switch_array
