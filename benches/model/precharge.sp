precharge
* ============================================================================
* precharge.sp                  VPP precharge from VDD at enable
* ============================================================================

vvdd   vdd_src   0  {vdd}
rvdd   vdd_src   vdd   1
vlock  lock      0  0

xdut   lock vh vdd vpp 0 boost_supply
cvpp   vpp       0  200p

* 2 mA into VPP from 150 ns lifts it above VDD, where the selector joins
* the VH reservoir to the rail
iboost 0         vpp   pwl(0 0 150n 0 150.5n 2m 250n 2m 250.5n 0)

.ic v(vpp)=0 v(vh)={vdd}

* ----------------------------------------------------------------------------
* Saturated current, on-resistance and VH reservoir
* ----------------------------------------------------------------------------
* The switch carries a nearly constant current while VPP is low and acts as
* a resistor near VDD, so the model takes both: the current from the slope
* between 0.2 and 0.6 V, the resistance from the time constant between 0.2 V
* and 0.05 V below VDD.

.control
set num_threads=1
save vpp vh vdd
tran 0.1n 300n
meas tran vddv find v(vdd) at=1n
meas tran t_low when v(vpp)=0.2 rise=1
meas tran t_mid when v(vpp)=0.6 rise=1
let near = vddv - 0.2
let nearer = vddv - 0.05
set near = "$&near"
set nearer = "$&nearer"
meas tran t_near when v(vpp)=$near rise=1
meas tran t_nearer when v(vpp)=$nearer rise=1
let i_precharge = 200e-12*0.4/(t_mid - t_low)
let r_precharge = (t_nearer - t_near)/ln(0.2/0.05)/200e-12
let i_precharge_ma = i_precharge*1e3
echo "i_precharge_ma = $&i_precharge_ma"
echo "r_precharge_ohm = $&r_precharge"

* capacitance that the boosted supply adds to VPP above VDD
let above = vddv + 0.3
let further = vddv + 0.8
set above = "$&above"
set further = "$&further"
meas tran t_above when v(vpp)=$above rise=1
meas tran t_further when v(vpp)=$further rise=1
let c_boost_pf = (2e-3*(t_further - t_above)/0.5 - 200e-12)*1e12
echo "c_boost_pf = $&c_boost_pf"
.endc

.end
