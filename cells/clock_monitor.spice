* ============================================================================
* clock_monitor.spice           clock-loss detector for the slot clock
* ============================================================================

.subckt clock_monitor CLK CLK_OK VDD VSS

* ----------------------------------------------------------------------------
* Input Schmitt trigger and clock buffer
* ----------------------------------------------------------------------------
* The feedback pair is lengthened because it fights the input stack on every
* edge. At minimum length that crowbar charge cost about 0.1 uA at ff_hot.

mip1  inp    CLK    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, CLK load 2.4 fF
mip2  clkb   CLK    inp    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min2  clkb   CLK    inn    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
min1  inn    CLK    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mifp  inp    clkb   VSS    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mifn  inn    clkb   VDD    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

mbp   clkt   clkb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mbn   clkt   clkb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bias current
* ----------------------------------------------------------------------------
* The string takes some 300 ns to charge its own channels at power-up. This
* only slows the timers while they are still expired.

mra   biasa  VSS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 80 um in all, 0.14 uA at tt
mrb   biasb  VSS    biasa  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrc   biasc  VSS    biasb  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrd   bias   VSS    biasc  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrn   bias   bias   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror match about 3%

* ----------------------------------------------------------------------------
* Timers
* ----------------------------------------------------------------------------
* A timer is precharged while CLK is at one level and drained by the bias
* current while it is at the other. It expires at 0 V, so a timer that powers
* up low reads as a lost clock. The series switch stops the current once a
* held timer has run down.

* CLK held low
mlp   lowt   clkb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mlm   lowt   bias   lows   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mln   lows   clkb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mlc   VSS    lowt   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 3.5 fF, inverted over the ramp

* CLK held high
mhp   hight  clkt   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhm   hight  bias   highs  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mhn   highs  clkt   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mhc   VSS    hight  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Expiry detector and output
* ----------------------------------------------------------------------------
* Strong NMOS and weak PMOS put the trip point just above the NMOS threshold.
* The timer swing to it then grows with VDD - Vt, as the bias current does,
* and the park delay moves less over the corners. MXPF gives the hysteresis
* and holds LOST high during power-up.

mxn1  lost   lowt   mid    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
mxn2  mid    hight  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
mxpl  lost   lowt   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, sets the trip point
mxph  lost   hight  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mxpf  lost   CLK_OK VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

mop   CLK_OK lost   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mon   CLK_OK lost   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clock_monitor
