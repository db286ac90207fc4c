* ============================================================================
* supply_monitor.spice          VDD valid detector with hysteresis
* ============================================================================

.subckt supply_monitor VREF VDD_OK VDD VSS

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* upper leg, 2.83 units
xru1  VDD  nu1  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120  $ 380 kohm unit
xru2  nu1  nu2  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xru3  nu2  tap  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=100  $ rising trip 1.625 V

* lower leg, 8.5 units
xrl1  tap  nl1  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl2  nl1  nl2  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl3  nl2  nl3  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl4  nl3  nl4  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl5  nl4  nl5  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl6  nl5  nl6  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl7  nl6  nl7  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl8  nl7  nl8  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=120
xrl9  nl8  VSS  VSS  sky130_fd_pr__res_xhigh_po_0p69 l=60   $ switched half unit, falling trip 1.600 V

* hysteresis switch
* The switched unit sits at the bottom, so the switch has all of VDD on its
* gate. It shorts the unit while VDD is below the trip.
msw   nl8    below  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ about 2 kohm on, against 190 kohm

* speed-up capacitor
* It balances the string's own capacitance and the input gate, so that the
* tap keeps its ratio within 0.1% on a 10 us ramp.
xctap VDD    tap    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference current, (VDD - VGS) / 5.9 Mohm
xrb1  VDD  rb1    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100  $ 740 kohm unit
xrb2  rb1  rb2    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100
xrb3  rb2  rb3    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100
xrb4  rb3  rb4    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100
xrb5  rb4  rb5    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100
xrb6  rb5  rb6    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100
xrb7  rb6  rb7    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100
xrb8  rb7  nbias  VSS  sky130_fd_pr__res_xhigh_po_0p35 l=100

mnd   nbias  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58
mnp   pbias  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58
mpd   pbias  pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58   as=0.58   pd=4.58 ps=4.58

* The PMOS gates couple pbias up with VDD. This capacitor holds it low through
* a fast ramp instead, so that the pull-ups of the threshold stack conduct
* from the start and its output stays high.
xcpb  pbias  VSS    sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* tail, raised while below the trip for a faster rising decision
mnt   tail   nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    ad=0.435  as=0.435  pd=3.58 ps=3.58
mnts  tail   below  boost  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
mntb  boost  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=4    ad=0.435  as=0.435  pd=3.58 ps=3.58

* input pair and mirror
mn1   load   tap    tail   VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58  $ weak inversion, 1.2 mV sigma
mn2   first  VREF   tail   VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58
mp1   load   load   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=16   ad=0.58   as=0.58   pd=4.58 ps=4.58  $ low VT for headroom at ss_cold, long for matching
mp2   first  load   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=16   ad=0.58   as=0.58   pd=4.58 ps=4.58

* second stage
mp3   second first  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gate on first
mn3   second nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=4    ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ trips mp3 near the balance of first

mpi1  above  second VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mni1  above  second VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpi2  below  above  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mni2  below  above  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Threshold stack
* ----------------------------------------------------------------------------

* two NMOS thresholds fed from a PMOS source
mps   stack  pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58   as=0.58   pd=4.58 ps=4.58
mna   stack  stack  middle VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=6    ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ trip near 1.5 V at ss_cold
mnb   middle middle VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=6    ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stack current against a quarter of the source, an eighth once VDD_OK is high
mnm   sense  middle VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=6    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
mpu1  sense  pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8    ad=0.145  as=0.145  pd=1.58 ps=1.58
mpu2  pullup pbias  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8    ad=0.145  as=0.145  pd=1.58 ps=1.58
mph   sense  VDD_OK pullup VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Below about 0.4 V the pull-ups are too weak to lift sense on a fast ramp, so
* a small capacitor carries it up with VDD.
xcs   VDD    sense  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* NOR of sense and below
mpo1  nor    sense  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mpo2  VDD_OK below  nor    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
mno1  VDD_OK sense  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ wins over coupling near VDD = 0.3 V
mno2  VDD_OK below  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58

* holds VDD_OK near VSS while no gate can yet drive it
xco   VDD_OK VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends supply_monitor
