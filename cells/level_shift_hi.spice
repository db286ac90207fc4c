* ============================================================================
* level_shift_hi.spice          VDD logic to 0..VH switch gate
* ============================================================================

.subckt level_shift_hi IN OUT VDD VH VSS

* input inverter
xp1  inb    IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
xn1  inb    IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08

* latch
xn2  sa     IN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
xn3  sb     inb    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
xp2  sa     sb     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=2.5   l=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58   $ weak enough to lose at VH 3.8 V
xp3  sb     sa     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=2.5   l=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58

* output buffer
xp4  ob     sb     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=12    l=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
xn4  ob     sb     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xp5  OUT    ob     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=70    l=0.5   ad=20.3   as=20.3   pd=140.58 ps=140.58 $ 1 pF gate with VH at VDD
xn5  OUT    ob     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=16    l=0.5   ad=4.64   as=4.64   pd=32.58  ps=32.58

.ends level_shift_hi
