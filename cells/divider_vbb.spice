* ============================================================================
* divider_vbb.spice             VBB sense divider with MIM speed-up
* ============================================================================

.subckt divider_vbb VREF FB VBB VSS

* upper leg, 6 units
xru1  VREF nu1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141  $ 200 kohm unit
xru2  nu1  nu2  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru3  nu2  nu3  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru4  nu3  nu4  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru5  nu4  nu5  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xru6  nu5  FB   VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141

* lower leg, 5 units
xrl1  FB   nl1  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl2  nl1  nl2  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl3  nl2  nl3  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl4  nl3  nl4  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141
xrl5  nl4  VBB  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=141

* speed-up capacitors, 5 : 6
xcu1  VREF FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcu2  VREF FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcu3  VREF FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcu4  VREF FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcu5  VREF FB   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl1  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl2  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl3  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl4  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl5  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl6  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends divider_vbb
