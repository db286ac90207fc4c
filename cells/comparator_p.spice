* ============================================================================
* comparator_p.spice            PMOS-input StrongARM with NOR latch
* ============================================================================

.subckt comparator_p CLK INP INN OUT VDD VSS

* clock inverters for reset and tail
* The reset devices are released by clkb, two inverters before the tail turns
* on, so their own threshold mismatch does not add to the offset.
mcp   clkb CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
mcn   clkb CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mdp1  clkm clkb VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mdn1  clkm clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mdp2  clkd clkm VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
mdn2  clkd clkm VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* tail and input pair
* A weak tail keeps the pair near moderate inversion. This raises its gain
* over the latch mismatch and shrinks the kick at the inputs.
mtail tail clkd VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
minp  xa   INP  tail VDD  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58  $ offset sigma about 4 mV
minn  xb   INN  tail VDD  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58

* regenerative pair
mpa   ra   rb   xa   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
mpb   rb   ra   xb   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
mna   ra   rb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mnb   rb   ra   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* discharge low while CLK is low
mra   ra   clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mrb   rb   clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mxa   xa   clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mxb   xb   clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* output buffers
* Two equal inverters isolate ra and rb from the latch, whose input capacitance
* depends on its state and would otherwise add hysteresis.
mbpa1 da   ra   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbna1 da   ra   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mbpa2 rs   da   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbna2 rs   da   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mbpb1 db   rb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbnb1 db   rb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mbpb2 ss   db   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbnb2 ss   db   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* NOR latch, set by rb high
* The reset state (both inputs low) is the hold state of a NOR latch, so the
* decision survives the whole reset.
mlna1 q    rs   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlna2 q    qb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlpa1 q    rs   sa   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mlpa2 sa   qb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mlnb1 qb   ss   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlnb2 qb   q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlpb1 qb   ss   sb   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mlpb2 sb   q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output inverter, drives a flop input and 20 fF of wire
mop   OUT  qb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mon   OUT  qb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends comparator_p
