* ============================================================================
* boost_supply.spice            VH selector from VDD or VPP
* ============================================================================

.subckt boost_supply LOCK VH VDD VPP VSS

* bias enable
* LOCK only removes the bias once VPP has reached its target. The sense node
* then rises to VPP by itself, so the selector stays on the VPP side.
xp1  lockb    LOCK     VDD  VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn1  lockb    LOCK     VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* VPP against VDD
* Common-gate comparator. The diode sets the shared gate one threshold below
* VDD, so the sense device conducts its sink current exactly when VPP passes
* VDD. Matched devices track over corners, so there is no dead zone between
* the two sides of the selector.
xp2  ref      ref      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
xp3  sense    ref      VPP  VPP  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
xn2  ref      lockb    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ about 1 uA
xn3  sense    lockb    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* selector gates, on VH
xp4  gate_vpp sense    VH   VH   sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xn4  gate_vpp sense    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xp5  gate_vdd gate_vpp VH   VH   sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the precharge gates too
xn5  gate_vdd gate_vpp VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* selector, wells at VH
* The VPP-gated device charges VH from VDD at enable, before the gate
* inverters have a supply.
xp6  VH       VPP      VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58  $ precharge from VDD
xp7  VH       gate_vdd VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ refills a shifter edge in about 1 ns
xp8  VH       gate_vdd VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58
xp9  VH       gate_vpp VPP  VH   sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58
xp10 VH       gate_vpp VPP  VH   sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58

* VPP precharge
* Brings VPP to VDD within the two clocks before the first transfer, so that
* a top plate charged to VDD does not dump into a low VPP and drag its
* floating bottom plate below ground. It shares the gate of the VDD side of
* the selector, so it turns off once VPP passes VDD.
xp11 VPP      gate_vdd VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58  $ about 130 ohm, 26 ns into 200 pF
xp12 VPP      gate_vdd VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58
xp13 VPP      gate_vdd VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58
xp14 VPP      gate_vdd VDD  VH   sky130_fd_pr__pfet_g5v0d10v5 w=40    l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58

* reservoir, about 11 pF
xc1  VH       VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2  VH       VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3  VH       VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4  VH       VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5  VH       VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6  VH       VSS      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends boost_supply
