* ============================================================================
* plate_driver.spice            slew-limited bottom-plate driver
* ============================================================================

.subckt plate_driver UP DN PLATE VDRV VSS wp=27 wn=9 ldn=2

* pmos path, slow on and fast off
xp1  upb    UP     VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn1  upb    UP     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved, sets the turn-on delay
xp2  updel  upb    VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved
xn2  updel  upb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* pmos gate, held off until the nmos gate is low
xp3  pg     updel  VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
xp4  pg     ngb    VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
xn3  pg     updel  pgs    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn4  pgs    ngb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* nmos path, slow on and fast off
xp5  dnb    DN     VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn5  dnb    DN     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l={ldn}  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved, sets the turn-on delay; ldn longer on the VBB drivers
xp6  dndel  dnb    VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.42  l={ldn}  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved
xn6  dndel  dnb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xp7  dnx    dndel  VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn7  dnx    dndel  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* nmos gate, held off until the pmos gate is high
xn8  ng     dnx    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn9  ng     pgb    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xp8  ngs    pgb    VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xp9  ng     dnx    ngs    VDRV  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* gate sense
* Skewed thresholds, so each final gate counts as released only when it is
* close to its off rail.
xp10 pgb    pg     VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn10 pgb    pg     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp11 ngb    ng     VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn11 ngb    ng     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* output stage
* The final devices are kept small on purpose. Their saturation current sets
* the plate slew (about 13 ns for a full swing into 33 pF at tt), and with a
* top plate on its output switch it also sets the plate's excursion beyond
* the rail (driver current times switch resistance). The VBB drivers take
* two thirds of the width for their smaller capacitors.
xp12 PLATE  pg     VDRV   VDRV  sky130_fd_pr__pfet_01v8 w={wp}  l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn12 PLATE  ng     VSS    VSS   sky130_fd_pr__nfet_01v8 w={wn}  l=0.15  ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}

.ends plate_driver
