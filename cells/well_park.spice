* ============================================================================
* well_park.spice               VPP switch wells held up while parked
* ============================================================================

.subckt well_park PARK PW1 PW2 VDD VSS

* While the pumps are parked each top plate sits near VDD and VPP follows VDD
* through the precharge, so neither well follower conducts, and a well that a
* supply ramp left behind stays low. Early in a ramp VH also lags VDD by a
* PMOS threshold while the native charge switches still pass VDD to the top
* plates. A native device from VDD holds each well up with them while
* parked. Outside the park its gate sits at VSS and both of its terminals at
* VDD or above, so it is off, and with VPP above VDD in a park it carries no
* current either, since its gate is no higher than its source.
xn1  VDD    PARK   PW1    VSS   sky130_fd_pr__nfet_05v0_nvt  w=1     l=0.9   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ a well of about 1 pF keeps up with a 1 us ramp
xn2  VDD    PARK   PW2    VSS   sky130_fd_pr__nfet_05v0_nvt  w=1     l=0.9   ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends well_park
