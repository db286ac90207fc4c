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

* ----------------------------------------------------------------------------
* Speed-up capacitors
* ----------------------------------------------------------------------------
* Top plates sit on the tap and bottom plates (metal 3) on VREF or VBB. The
* VBB side is trimmed above 6/11 to feed the string's capacitance to substrate
* and the comparator input, taken at the mean of the high and low cap
* corners.

* 10.8 pF in all, because comparator_p kicks about 30 fC into the tap
xcu1  FB   VREF sky130_fd_pr__cap_mim_m3_1 w=21.855 l=21.855  $ 4.84 pF in five
xcu2  FB   VREF sky130_fd_pr__cap_mim_m3_1 w=21.855 l=21.855
xcu3  FB   VREF sky130_fd_pr__cap_mim_m3_1 w=21.855 l=21.855
xcu4  FB   VREF sky130_fd_pr__cap_mim_m3_1 w=21.855 l=21.855
xcu5  FB   VREF sky130_fd_pr__cap_mim_m3_1 w=21.855 l=21.855
xcl1  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22.115 l=22.115  $ 5.95 pF in six, 6/11 plus 63 fF
xcl2  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22.115 l=22.115
xcl3  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22.115 l=22.115
xcl4  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22.115 l=22.115
xcl5  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22.115 l=22.115
xcl6  FB   VBB  sky130_fd_pr__cap_mim_m3_1 w=22.115 l=22.115

.ends divider_vbb
