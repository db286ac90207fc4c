divider_block
* ============================================================================
* divider_block.sp              sense dividers, taps and step response
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vvdd  vdd_src  0  {vdd}
rvdd  vdd_src  vdd  1
vref  vref_src 0  {vref}
rref  vref_src vref 1k

* rail steps of 100 mV at 145 ns, in the reset half of the clock
vvpp  vpp_src  0  pwl(0 3.0  145n 3.0  146n 3.1)
rvpp  vpp_src  vpp  1
vvbb  vbb_src  0  pwl(0 -1.0 145n -1.0 146n -1.1)
rvbb  vbb_src  vbb  1

* comparator clock, 25 ns high at 10 MHz
vclk  clk_src  0  pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 100n)
rclk  clk_src  clk  100

* ----------------------------------------------------------------------------
* Dividers with their comparators
* ----------------------------------------------------------------------------
xdivp vpp  fbp  0    divider_vpp
xdivn vref fbn  vbb  0  divider_vbb
xcmpn clk  fbp  vref outn  vdd  0  comparator_n
xcmpp clk  0    fbn  outp  vdd  0  comparator_p
coutn outn 0 20f
coutp outp 0 20f

.options reltol=1e-4

.control
set num_threads=1
save vpp vbb vref fbp fbn i(vvpp) i(vvbb)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The poly strings can converge to a false point far off the rails, so the
* taps and string currents are taken from the operating point and checked.
op
let fbp_op  = v(fbp)
let fbn_op  = v(fbn)
let ivpp_op = -1e6*i(vvpp)
let ivbb_op = 1e6*i(vvbb)
let ratio_p = v(fbp)/v(vpp)
let ratio_n = (v(vref) - v(fbn))/(v(vref) - v(vbb))
let op_ok   = (abs(fbp_op - 1.2) lt 0.05) * (abs(fbn_op) lt 0.05)
let op_ok   = op_ok * (ivpp_op gt 0.5) * (ivpp_op lt 2) * (ivbb_op gt 0.5) * (ivbb_op lt 2)
echo "fb_vpp_v = $&fbp_op"
echo "fb_vbb_v = $&fbn_op"
echo "i_vpp_ua = $&ivpp_op"
echo "i_vbb_ua = $&ivbb_op"
echo "op_ok = $&op_ok"
set ratio_p = "$&ratio_p"
set ratio_n = "$&ratio_n"

* ----------------------------------------------------------------------------
* Tap error 20 ns after a 100 mV step
* ----------------------------------------------------------------------------
tran 0.2n 200n
meas tran fbp0 find v(fbp) at=144n
meas tran fbn0 find v(fbn) at=144n
meas tran vpp0 find v(vpp) at=144n
meas tran vbb0 find v(vbb) at=144n
meas tran ref0 find v(vref) at=144n
meas tran fbp1 find v(fbp) at=166n
meas tran fbn1 find v(fbn) at=166n
meas tran vpp1 find v(vpp) at=166n
meas tran vbb1 find v(vbb) at=166n
meas tran ref1 find v(vref) at=166n
let errp = 1e3*((fbp1 - fbp0) - $ratio_p*(vpp1 - vpp0))
let errn = 1e3*((fbn1 - fbn0) - ((ref1 - ref0) + $ratio_n*((vbb1 - vbb0) - (ref1 - ref0))))
echo "step_err_vpp_mv = $&errp"
echo "step_err_vbb_mv = $&errn"
.endc

.end
