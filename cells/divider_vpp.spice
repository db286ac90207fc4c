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

* ----------------------------------------------------------------------------
* Speed-up capacitors
* ----------------------------------------------------------------------------
* Top plates sit on the string and bottom plates (metal 3) on VPP or VSS, so
* that no plate's own capacitance loads a string node. Each pair is split
* above the resistor ratio to feed the string's capacitance to substrate
* (about 20 fF a unit) and the comparator input, taken at the mean of the
* high and low cap corners. The poly and MIM capacitances part by +6% and -8%
* there, which leaves up to 0.17% of tap error after a ramp.

* tap, 4.9 pF in all to match the reference side of comparator_n
xct1  FB   VPP  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 2.00 pF in two, 2/5 plus 37 fF
xct2  FB   VPP  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcb1  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=21.86 l=21.86  $ 2.91 pF in three
xcb2  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=21.86 l=21.86
xcb3  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=21.86 l=21.86

* section node, which takes the upper string's charge off the tap
xcs1  nu6  VPP  sky130_fd_pr__cap_mim_m3_1 w=21.77 l=21.77  $ 0.96 pF, 3/5 of 1.5 pF plus 61 fF
xcs2  nu6  VSS  sky130_fd_pr__cap_mim_m3_1 w=16.27 l=16.27  $ 0.54 pF

.ends divider_vpp
