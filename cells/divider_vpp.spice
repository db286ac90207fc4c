* ============================================================================
* divider_vpp.spice             VPP sense divider with MIM speed-up
* ============================================================================

.subckt divider_vpp VPP FB VSS

* upper leg, 9 units
xru1  VPP  nu1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141  $ 200 kohm unit
xru2  nu1  nu2  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru3  nu2  nu3  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru4  nu3  nu4  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru5  nu4  nu5  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru6  nu5  nu6  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru7  nu6  nu7  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru8  nu7  nu8  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru9  nu8  FB   VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141

* lower leg, 6 units
xrl1  FB   nl1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl2  nl1  nl2  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl3  nl2  nl3  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl4  nl3  nl4  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl5  nl4  nl5  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl6  nl5  VSS  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141

* speed-up capacitors, 2 : 3
* About 5 pF at the tap holds a 5 fC comparator kick to about 1 mV.
xcu1  VPP  FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcu2  VPP  FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl1  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl2  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl3  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends divider_vpp
