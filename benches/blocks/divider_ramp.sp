divider_ramp
* ============================================================================
* divider_ramp.sp               tap ratio error after a rail ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vvdd  vdd_src  0  {vdd}
rvdd  vdd_src  vdd  1
vref  vref_src 0  {vref}
rref  vref_src vref 1k

* rails ramp in 0.5 us from 100 ns, and the operating point is taken with
* them at their final levels
.param vpp_start = 0
.param vbb_start = 0
vvpp  vpp_src  0  pwl(0 {vpp_start} 100n {vpp_start} 600n 3.0)
rvpp  vpp_src  vpp  1
vvbb  vbb_src  0  pwl(0 {vbb_start} 100n {vbb_start} 600n -1.7)
rvbb  vbb_src  vbb  1

* comparator clock, 25 ns high at 10 MHz
* Every reading falls 10 ns before a rising edge, when the kick of the last
* decision has settled.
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

* tap wires as in the top netlist
cfbp  fbp  0  10f
cfbn  fbn  0  10f

.options reltol=1e-4

.control
set num_threads=1
save vpp vbb vref fbp fbn i(vvpp) i(vvbb)

* ----------------------------------------------------------------------------
* DC ratios at the final rail levels
* ----------------------------------------------------------------------------
* The poly strings can converge to a false point far off the rails, so the
* taps and string currents are checked.
alterparam vpp_start = 3.0
alterparam vbb_start = -1.7
reset
op
let ivpp_op = -1e6*i(vvpp)
let ivbb_op = 1e6*i(vvbb)
let ratio_p = v(fbp)/v(vpp)
let ratio_n = (v(vref) - v(fbn))/(v(vref) - v(vbb))
let op_ok   = (abs(ratio_p - 0.4) lt 0.01) * (abs(ratio_n - 6/11) lt 0.01)
let op_ok   = op_ok * (ivpp_op gt 0.5) * (ivpp_op lt 2) * (ivbb_op gt 0.5) * (ivbb_op lt 3)
echo "ratio_vpp_dc = $&ratio_p"
echo "ratio_vbb_dc = $&ratio_n"
echo "op_ok = $&op_ok"
set ratio_p = "$&ratio_p"
set ratio_n = "$&ratio_n"

* ----------------------------------------------------------------------------
* Ramp from zero and the tap error after it
* ----------------------------------------------------------------------------
* A false operating point prints no error figure, so that the rows fail.
if op_ok eq 1
  alterparam vpp_start = 0
  alterparam vbb_start = 0
  reset
  tran 0.5n 3.7u

  * readings 0.1, 0.3, 1 and 3 us after the ramp ends at 600 ns
  compose delays values 100e-9 300e-9 1e-6 3e-6
  let index = 0
  foreach label 100ns 300ns 1us 3us
    let at = 600e-9 + delays[index]
    set at = "$&at"
    meas tran fbp_at find v(fbp) at=$at
    meas tran vpp_at find v(vpp) at=$at
    meas tran fbn_at find v(fbn) at=$at
    meas tran vbb_at find v(vbb) at=$at
    meas tran ref_at find v(vref) at=$at
    let error_p = 100*(fbp_at/vpp_at/$ratio_p - 1)
    let error_n = 100*((ref_at - fbn_at)/(ref_at - vbb_at)/$ratio_n - 1)
    echo "vpp_error_{$label}_pct = $&error_p"
    echo "vbb_error_{$label}_pct = $&error_n"
    if index eq 0
      echo "vpp_ratio_error_pct = $&error_p"
      echo "vbb_ratio_error_pct = $&error_n"
    end
    let index = index + 1
  end
end
.endc

.end
