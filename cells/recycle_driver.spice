* ============================================================================
* recycle_driver.spice          recycling gate drive with delayed turn-on
* ============================================================================

.subckt recycle_driver REC ON ONB VDRV VSS

* slow on and fast off
* The sequencer floats the plate drivers on the same edge that asserts REC,
* so the recycling switch must close only after both final stages are off.
xp1  recb   REC    VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn1  recb   REC    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved, sets the turn-on delay
xp2  recdel recb   VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ starved
xn2  recdel recb   VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* gate drive
xp3  ONB    recdel VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xn3  ONB    recdel VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xp4  ON     ONB    VDRV   VDRV  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xn4  ON     ONB    VSS    VSS   sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends recycle_driver
