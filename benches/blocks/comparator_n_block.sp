comparator_n_block
* ============================================================================
* comparator_n_block.sp         VPP comparator offset, delay, kick and hold
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, reference and rail
* ----------------------------------------------------------------------------
vvdd   vdd_src   0  {vdd}
rvdd   vdd_src   vdd   1
vvddl  vddl_src  0  {vdd}
rvddl  vddl_src  vddl  1
vref   vref_src  0  {vref}
rref   vref_src  vref  1k

* The first run ramps VPP slowly through the trip point. The second run
* replaces this waveform with steps of 5 mV overdrive about the trip point.
vvpp   vpp_src   0  pwl(0 2.925 0.2u 2.925 6.2u 3.075)
rvpp   vpp_src   vpp   1

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* cmp_clk 25 ns high at 10 MHz, flop clock at mid-slot
vclk   clk_src   0  pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 100n)
rclk   clk_src   clk   100
vreg   reg_src   0  pulse(0 {vdd} 22.5n 0.3n 0.3n 49.7n 100n)
rreg   reg_src   reg   100
rrst   vddl      rstb  100

* ----------------------------------------------------------------------------
* Divider, comparator and load
* ----------------------------------------------------------------------------
xdiv   vpp  fb   0  divider_vpp
xcmp   clk  fb   vref out  vdd  0  comparator_n
xflop  reg  out  rstb 0  0  vddl vddl q  sky130_fd_sc_hd__dfrtp_1
cwire  out  0  20f

* The default reltol of 1e-3 is about 1 mV at the inputs, as large as the
* overdrive, and lets the simulated latch decide at random.
.options reltol=1e-4

.control
set num_threads=1
save clk out fb vref vpp vdd i(vvdd)

* ----------------------------------------------------------------------------
* Operating point of the divider
* ----------------------------------------------------------------------------
op
let fb_op = v(fb)
echo "fb_op_v = $&fb_op"

* ----------------------------------------------------------------------------
* Trip point from a slow ramp
* ----------------------------------------------------------------------------
tran 2n 6.2u
meas tran vddv  avg v(vdd) from=50n to=100n
let half = vddv/2
let hlow = 0.8*vddv
let llow = 0.2*vddv
set half = "$&half"
set hlow = "$&hlow"
set llow = "$&llow"
* The first edge either way marks the trip, so that an inverted comparator
* still gives a trip point and fails its hold check below.
meas tran tcross when v(out)=$half cross=1 td=0.25u
let tedge = 10e-9 + floor((tcross - 10e-9)/100e-9)*100e-9
let tnow  = tedge - 0.2e-9
let tlast = tedge - 100.2e-9
meas tran fbnow   find v(fb)   at=$&tnow
meas tran fblast  find v(fb)   at=$&tlast
meas tran refnow  find v(vref) at=$&tnow
meas tran vppnow  find v(vpp)  at=$&tnow
meas tran vpplast find v(vpp)  at=$&tlast
let offset = 1e3*((fbnow + fblast)/2 - refnow)
let vtrip  = (vppnow + vpplast)/2
echo "vpp_trip_v = $&vtrip"
echo "offset_mv = $&offset"

* ----------------------------------------------------------------------------
* Steps of 5 mV overdrive at the tap
* ----------------------------------------------------------------------------
* VPP moves 12.5 mV for 5 mV at the tap. Each step falls in the reset half,
* 50 ns after the clock edge, to show that OUT holds across it.
let hi = vtrip + 12.5e-3
let lo = vtrip - 12.5e-3
alter @vvpp[pwl] = [ 0 $&lo 60n $&lo 61n $&hi 160n $&hi 161n $&lo 260n $&lo 261n $&hi 360n $&hi 361n $&lo 460n $&lo 461n $&hi 760n $&hi 761n $&lo ]
tran 0.2n 1100n

meas tran drise1 trig v(clk) val=$half td=105n rise=1 targ v(out) val=$half td=105n rise=1
meas tran dfall1 trig v(clk) val=$half td=205n rise=1 targ v(out) val=$half td=205n fall=1
meas tran drise2 trig v(clk) val=$half td=305n rise=1 targ v(out) val=$half td=305n rise=1
meas tran dfall2 trig v(clk) val=$half td=405n rise=1 targ v(out) val=$half td=405n fall=1
let delay = 1e9*max(drise1, dfall1)
let delay = max(delay, 1e9*max(drise2, dfall2))
echo "delay_ns = $&delay"

* output held from each decision to the next clock edge
meas tran h1 min v(out) from=115n to=210.1n
meas tran l2 max v(out) from=215n to=310.1n
meas tran h3 min v(out) from=315n to=410.1n
meas tran l4 max v(out) from=415n to=510.1n
meas tran h5 min v(out) from=515n to=810.1n
meas tran l8 max v(out) from=815n to=1099n
let hold = (h1 gt $hlow) * (l2 lt $llow) * (h3 gt $hlow) * (l4 lt $llow) * (h5 gt $hlow) * (l8 lt $llow)
echo "hold_ok = $&hold"

* tap disturbance with a steady rail
meas tran kb1 find v(fb) at=609.5n
meas tran kx1 max  v(fb) from=609.5n to=709n
meas tran kn1 min  v(fb) from=609.5n to=709n
meas tran kb2 find v(fb) at=909.5n
meas tran kx2 max  v(fb) from=909.5n to=1009n
meas tran kn2 min  v(fb) from=909.5n to=1009n
let kick = 1e3*max(max(kx1-kb1, kb1-kn1), max(kx2-kb2, kb2-kn2))
echo "kick_mv = $&kick"

meas tran iavg avg i(vvdd) from=110n to=510n
let idd = -1e6*iavg
echo "idd_ua = $&idd"
.endc

.end
