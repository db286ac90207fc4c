* ============================================================================
* boost_supply.spice            VH selector from VDD or VPP
* ============================================================================

.subckt boost_supply LOCK VH VDD VPP VSS

* lock gate drive
* LOCK pulls the VPP-side gate to VSS, so the selector stays fully on
* once VPP has reached its target.
xp1  gate   LOCK   VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn1  gate   LOCK   VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* selector, wells at VH
xp2  VH     VPP    VDD    VH    sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58  $ precharge from VDD
xp3  VH     gate   VPP    VH    sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ VH from VPP

* reservoir, about 11 pF
xc1   VH     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2   VH     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3   VH     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4   VH     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5   VH     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6   VH     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends boost_supply
