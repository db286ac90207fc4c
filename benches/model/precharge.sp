precharge
* ============================================================================
* precharge.sp                  VPP precharge from VDD at enable
* ============================================================================

vvdd   vdd_src   0  {vdd}
rvdd   vdd_src   vdd   1
vlock  lock      0  0

xdut   lock vh vdd vpp 0 boost_supply
cvpp   vpp       0  200p

.ic v(vpp)=0 v(vh)={vdd}

* ----------------------------------------------------------------------------
* Time constant into the 200 pF rail
* ----------------------------------------------------------------------------
* Taken at 1 - 1/e of VDD. The model treats the switch as a resistor, so the
* equivalent resistance is that time over the rail capacitance.

.control
set num_threads=1
save vpp vh vdd
tran 0.1n 300n
meas tran vddv find v(vdd) at=1n
let level = vddv*(1 - exp(-1))
set level = "$&level"
meas tran tau when v(vpp)=$level rise=1
let r_precharge = tau/200e-12
let tau_ns = tau*1e9
echo "precharge_tau_ns = $&tau_ns"
echo "r_precharge_ohm = $&r_precharge"
.endc

.end
