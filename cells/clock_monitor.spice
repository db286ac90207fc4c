* ============================================================================
* clock_monitor.spice           clock-loss detector for the slot clock
* ============================================================================

.subckt clock_monitor CLK CLK_OK VDD VSS

* ----------------------------------------------------------------------------
* Input Schmitt trigger and clock buffer
* ----------------------------------------------------------------------------
* Minimum devices hold the CLK load near 2 fF and the charge switched each
* cycle low. The feedback pair is lengthened because it fights the input stack
* on every edge, and that crowbar charge cost 0.1 uA at ff_hot.

mip1  inp    CLK    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* A PMOS string with its gates on VSS sets about 0.14 uA at tt and draws it
* at all times. It takes some 300 ns to charge its own channels at power-up,
* which only slows the timers while they are already expired.

mra   biasa  VSS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrb   biasb  VSS    biasa  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrc   biasc  VSS    biasb  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrd   bias   VSS    biasc  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mrn   bias   bias   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=8    ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror match about 3%

* ----------------------------------------------------------------------------
* Timers
* ----------------------------------------------------------------------------
* Each timer node is precharged to VDD while CLK is at one level and drained
* by the mirrored bias current while it is at the other. The switch in series
* with the mirror stops the current once a held timer has run down, and a
* timer at 0 V is the expired state, so every node that powers up low reads
* as a lost clock.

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
* Strong NMOS and weak PMOS put the NAND trip point just above the NMOS
* threshold. The timer swing to that point then grows with VDD - Vt, as the
* bias current does, which holds the park delay within 47 to 80 ns over the
* corners. MXPF gives the hysteresis and holds LOST high during power-up.

mxn1  lost   lowt   mid    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
mxn2  mid    hight  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
mxpl  lost   lowt   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mxph  lost   hight  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mxpf  lost   CLK_OK VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

mop   CLK_OK lost   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mon   CLK_OK lost   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clock_monitor
