* ============================================================================
* gate_sense.spice              output-switch gates off, for the park
* ============================================================================

.subckt gate_sense PARK POG1 POG2 NOG1 NOG2 GATES_OFF VDD VH VBB VSS

* park enable, slow to assert and fast to release
* The sense is trusted only once the shifters have had time to swing the
* output gates after the park asserts, about 5 ns at ff_hot.
xp1  parkb  PARK   VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn1  parkb  PARK   VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved, sets the delay
xc1  VSS    parkb  VSS    VSS   sky130_fd_pr__nfet_01v8      w=4     l=3     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ about 100 fF
xp2  park_d parkb  VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn2  park_d parkb  VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp3  waitb  park_d VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn3  waitb  park_d VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* VPP output gates against VH
* A gate counts as off once it is within one PMOS threshold of VH, where
* the output switch itself stops conducting. The pull-up is strong and the
* series pull-down weak, so the node falls only with both gates there.
xp4  p_on   POG1   VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xp5  p_on   POG2   VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn4  p_on   POG1   p_mid  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn5  p_mid  POG2   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* VBB output gates against VBB, nmos in deep n-well
* Mirror image: strong pull-down to VBB and weak series pull-up, so the node
* rises only with both gates within one NMOS threshold of VBB.
xn6  n_off  NOG1   VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn7  n_off  NOG2   VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xp6  n_off  NOG1   n_mid  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp7  n_mid  NOG2   VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* VBB sense back to VDD logic
xp8  n_on   n_off  VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn8  n_on   n_off  VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* all off, on VDD
* Thick-oxide devices take p_on up to VH on their gates.
xp9  o1     waitb  VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xp10 o2     p_on   o1     VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xp11 GATES_OFF n_on o2    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xn9  GATES_OFF waitb VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn10 GATES_OFF p_on  VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn11 GATES_OFF n_on  VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends gate_sense
