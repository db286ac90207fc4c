* ============================================================================
* level_shift_lo.spice          VDD logic to VBB..VDD switch gate
* ============================================================================

.subckt level_shift_lo IN OUT VDD VBB VSS

* input inverter
* Every 1.8 V PMOS is 0.18 um long, since at 0.15 um it leaks about 50 nA
* per um at ff_hot.
xp1  inb    IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn1  inb    IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* latch, nmos in deep n-well
xp2  sa     IN     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
xp3  sb     inb    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
xn2  sa     sb     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ loses to the pmos at VBB -1.9 V
xn3  sb     sa     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* nmos gate, pulled high only once the pmos gate is at VDD
xp4  ngs    pgb    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xp5  ng     sb     ngs    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn4  ng     sb     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58

* pmos gate on VDD, pulled low only once the nmos gate is at VBB
xp6  pg     IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=1.5   l=0.18  ad=0.435  as=0.435  pd=3.58   ps=3.58
xp7  pg     ngb    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5   l=0.5   ad=0.145  as=0.145  pd=1.58   ps=1.58
xn5  pg     ngb    pgs    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn6  pgs    IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58

* gate sense
* Skewed thresholds, so each final gate counts as released only when it is
* close to its off rail.
xp8  ngb    ng     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5   l=0.5   ad=0.145  as=0.145  pd=1.58   ps=1.58
xn7  ngb    ng     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xp9  pgb    pg     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ 5 V devices, since ngb kicks pg above VDD when it rises
xn8  pgb    pg     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* output stage
xp10 OUT    pg     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
xn9  OUT    ng     VBB    VBB   sky130_fd_pr__nfet_g5v0d10v5 w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58

.ends level_shift_lo
