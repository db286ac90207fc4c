gate_sense_block: park enable delay and the off levels of the output gates
* ============================================================================
* gate_sense_block.sp           park enable delay and gate trip levels
* ============================================================================

.param vh=3.8 vbb=-1.9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvdd   vdd_src  0  {vdd}
Rvdd   vdd_src  vdd  1
Vvh    vh_src   0  {vh}
Rvh    vh_src   vh   1
Vvbb   vbb_src  0  {vbb}
Rvbb   vbb_src  vbb  1

* ----------------------------------------------------------------------------
* Park and gates
* ----------------------------------------------------------------------------
* PARK rises at 20 ns with every gate off. One VPP gate then ramps from VH to
* VSS and back, and one VBB gate from VBB to VDD and back, each over 200 ns.
Vpark  park_src 0  pwl(0 0 20n 0 20.3n {vdd} 1100n {vdd} 1100.3n 0)
Rpark  park_src park 100
Vpog1  pog1_src 0  pwl(0 {vh} 100n {vh} 300n 0 320n 0 520n {vh})
Rpog1  pog1_src pog1 100
Vpog2  pog2     0  {vh}
Vnog1  nog1_src 0  pwl(0 {vbb} 600n {vbb} 800n {vdd} 820n {vdd} 1020n {vbb})
Rnog1  nog1_src nog1 100
Vnog2  nog2     0  {vbb}

Xsense park pog1 pog2 nog1 nog2 gates_off vdd vh vbb 0 gate_sense

* sequencer input and wire
Xload  gates_off park vdd 0 0 vdd vdd and_out sky130_fd_sc_hd__and3_1
Cwire  gates_off 0 10f

.control
set num_threads=1
save vdd vh vbb park pog1 nog1 gates_off i(Vvdd) i(Vvh) i(Vvbb)
tran 0.05n 1200n

let half = 0.5 * v(vdd)[0]
let vh_level = v(vh)[0]
let vbb_level = v(vbb)[0]

* delay from PARK to GATES_OFF, and the release
meas tran park_rise when v(park)=$&half rise=1
meas tran sense_rise when v(gates_off)=$&half rise=1
let sense_delay_ns = 1e9 * (sense_rise - park_rise)
echo "sense_delay_ns = $&sense_delay_ns"
meas tran park_fall when v(park)=$&half fall=1
meas tran sense_fall when v(gates_off)=$&half fall=3
let release_ns = 1e9 * (sense_fall - park_fall)
echo "release_ns = $&release_ns"

* VPP gate level at which the sense reports it on, and off again
meas tran p_on_time when v(gates_off)=$&half fall=1
meas tran p_on_level find v(pog1) at=$&p_on_time
meas tran p_off_time when v(gates_off)=$&half rise=2
meas tran p_off_level find v(pog1) at=$&p_off_time
let p_on_below_vh_v = vh_level - p_on_level
let p_off_below_vh_v = vh_level - p_off_level
echo "p_on_below_vh_v = $&p_on_below_vh_v"
echo "p_off_below_vh_v = $&p_off_below_vh_v"

* VBB gate likewise
meas tran n_on_time when v(gates_off)=$&half fall=2
meas tran n_on_level find v(nog1) at=$&n_on_time
meas tran n_off_time when v(gates_off)=$&half rise=3
meas tran n_off_level find v(nog1) at=$&n_off_time
let n_on_above_vbb_v = n_on_level - vbb_level
let n_off_above_vbb_v = n_off_level - vbb_level
echo "n_on_above_vbb_v = $&n_on_above_vbb_v"
echo "n_off_above_vbb_v = $&n_off_above_vbb_v"

* static current, parked with every gate off
meas tran i_vdd avg i(Vvdd) from=60n to=95n
meas tran i_vh avg i(Vvh) from=60n to=95n
meas tran i_vbb avg i(Vvbb) from=60n to=95n
let idd_na = -1e9 * (i_vdd + i_vh - i_vbb)
echo "idd_na = $&idd_na"
.endc

.end
