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

* pmos gate, pulled low only once the nmos gate is low and the step is over
xp4  pg     sb     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=2.5   l=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58
xn4  pg     sb     pgs    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn5  pgs    ngb    pgt    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xn11 pgt    done   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* nmos gate on VDD, pulled high only once the pmos gate is at VH
xp5  ngs    pgb    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xp6  ng     IN     ngs    VDD   sky130_fd_pr__pfet_01v8      w=4     l=0.18  ad=1.16   as=1.16   pd=8.58   ps=8.58
xn6  ng     IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xn7  ng     pgb    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5   l=0.5   ad=0.145  as=0.145  pd=1.58   ps=1.58

* gate sense
* Skewed thresholds, so each final gate counts as released only when it is
* close to its off rail.
xp7  pgb    pg     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xn8  pgb    pg     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp8  ngb    ng     VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn9  ngb    ng     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* step timer
xp10 w1     IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn12 w1     IN     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=1.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved, sets the step length
xp18 w2     w1     VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.42  l=1.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved
xn20 w2     w1     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xp19 wait   w2     VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn21 wait   w2     VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* step gate, low while the output rises and neither final device is on
xp11 stepb  IN     VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp12 stepb  wait   VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp13 stepb  ngb    VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn13 stepb  IN     st1    VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn14 st1    wait   st2    VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xn15 st2    ngb    VSS    VSS   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* step over: timer expired and step gate high
xp14 step   stepb  VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn16 step   stepb  VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp15 dn1    wait   VDD    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xp16 done   step   dn1    VDD   sky130_fd_pr__pfet_01v8      w=0.84  l=0.18  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn17 done   wait   VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn18 done   step   VSS    VSS   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* step to VDD
* The native device has its gate at VDD and clamps the PMOS side below VDD
* once the output is above it, so the PMOS never sees VH.
xp17 stx    stepb  VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
xn19 stx    VDD    OUT    VSS   sky130_fd_pr__nfet_05v0_nvt  w=10    l=0.9   ad=2.9    as=2.9    pd=20.58  ps=20.58

* output stage
xp9  OUT    pg     VH     VH    sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
xn10 OUT    ng     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58

.ends level_shift_hi
