* ============================================================================
* level_shift_lo.spice          VDD logic to VBB..VDD switch gate
* ============================================================================

.subckt level_shift_lo IN OUT VDD VBB VSS

* input inverter
xp1  inb    IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
xn1  inb    IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08

* latch, nmos in deep n-well
xp2  sa     IN     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58
xp3  sb     inb    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58
xn2  sa     sb     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ loses to the pmos at VBB -1.9 V
xn3  sb     sa     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5   ad=0.145  as=0.145  pd=1.58   ps=1.58

* output buffer
xp4  ob     sb     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
xn4  ob     sb     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xp5  OUT    ob     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=24    l=0.5   ad=6.96   as=6.96   pd=48.58  ps=48.58
xn5  OUT    ob     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=12    l=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58

.ends level_shift_lo
