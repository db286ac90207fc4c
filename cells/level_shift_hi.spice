* ============================================================================
* level_shift_hi.spice          VDD logic to 0..VH switch gate
* ============================================================================

.subckt level_shift_hi IN OUT VDD VH VSS

* input inverter
* Every 1.8 V PMOS is 0.18 um long, since at 0.15 um it leaks about 50 nA
* per um at ff_hot.
xp1  inb    IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=1     l=0.18  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn1  inb    IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* latch
xn2  sa     IN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xn3  sb     inb    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2  sa     sb     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ weak enough to lose at VH 3.8 V
xp3  sb     sa     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58

* pmos gate, pulled low only once the nmos gate is low
xp4  pg     sb     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=2.5   l=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58
xn4  pg     sb     pgs    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn5  pgs    ngb    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* nmos gate on VDD, pulled high only once the pmos gate is at VH
xp6  ngs    IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp5  ng     pgb    ngs    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ on the ng side, so its gate at VH couples onto no 1.8 V device
xn6  ng     IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn7  ng     pgb    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5   ad=0.145  as=0.145  pd=1.58   ps=1.58

* gate sense
* Skewed thresholds, so each final gate counts as released only when it is
* close to its off rail.
xp7  pgb    pg     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xn8  pgb    pg     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp8  ngb    ng     VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 5 V devices, since pgb kicks ng below ground when it falls
xn9  ngb    ng     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* output stage
xp9  OUT    pg     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
xn10 OUT    ng     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58

.ends level_shift_hi
