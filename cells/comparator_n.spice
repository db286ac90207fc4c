* ============================================================================
* comparator_n.spice            NMOS-input StrongARM with NAND latch
* ============================================================================

.subckt comparator_n CLK INP INN OUT VDD VSS

* tail clock, two inverters late
* The precharge devices take CLK directly and are off before the tail turns
* on, so their own threshold mismatch does not add to the offset.
mdp1  clkm CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mdn1  clkm CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mdp2  clkd clkm VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
mdn2  clkd clkm VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* tail and input pair
* A weak tail keeps the pair near moderate inversion. This raises its gain
* over the latch mismatch and shrinks the kick at the inputs.
mtail tail clkd VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
minp  xa   INP  tail VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ offset sigma about 4 mV
minn  xb   INN  tail VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58

* reference decoupling
* VREF arrives through about 1 kohm, so the common-mode kick of the input pair
* would fall on INN alone and read as 30 mV of offset. The same capacitance as
* the divider tap keeps the kick common to both inputs.
xcref1 INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref2 INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref3 INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref4 INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref5 INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* regenerative pair
mna   ra   rb   xa   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mnb   rb   ra   xb   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mpa   ra   rb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mpb   rb   ra   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* precharge high while CLK is low
mra   ra   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mrb   rb   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mxa   xa   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mxb   xb   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* output buffers
* Two equal inverters isolate ra and rb from the latch, whose input capacitance
* depends on its state and would otherwise add hysteresis.
mbpa1 da   ra   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbna1 da   ra   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mbpa2 sn   da   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbna2 sn   da   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mbpb1 db   rb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbnb1 db   rb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
mbpb2 rn   db   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
mbnb2 rn   db   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* NAND latch, set by ra low
mlpa1 q    sn   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlpa2 q    qb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlna1 q    sn   sa   VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
mlna2 sa   qb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
mlpb1 qb   rn   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlpb2 qb   q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
mlnb1 qb   rn   sb   VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
mlnb2 sb   q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88

* output inverter, drives a flop input and 20 fF of wire
mop   OUT  qb   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
mon   OUT  qb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends comparator_n
