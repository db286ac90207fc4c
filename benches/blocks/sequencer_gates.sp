sequencer_gates: synthesised sequencer as kit-cell transistors
* ============================================================================
* sequencer_gates.sp           sequencer supply current and edge counts
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

Vsupply  vdd_source 0    {vdd}
Rsupply  vdd_source vdd  1
Vground  vss        0    0

Vclk     clk_source 0    PULSE(0 {vdd} 0 0.3n 0.3n 12.2n 25n)
Rclk     clk_source clk  100

* ----------------------------------------------------------------------------
* Static pins and comparator patterns
* ----------------------------------------------------------------------------
* Every edge falls 15 ns after a rising clock edge, clear of both sampling
* edges. STBY rises at 1415 ns, so fast mode is measured before it and
* standby after it.

Ven      en_source      0  PWL(0 0 55n 0 55.3n {vdd})
Ren      en_source      en 100
Vstby    stby_source    0  PWL(0 0 1415n 0 1415.3n {vdd})
Rstby    stby_source    stby 100
Vrec_en  rec_en_source  0  {vdd}
Rrec_en  rec_en_source  rec_en 100
Vreg_off reg_off_source 0  0
Rreg_off reg_off_source reg_off 100

* monitors and gate sense report a running clock, a valid supply and the
* output gates off
Rclk_ok    vdd clk_ok    100
Rvdd_ok    vdd vdd_ok    100
Rgates_off vdd gates_off 100

Vvpp_high vpp_high_source 0 PULSE(0 {vdd} 215n 0.3n 0.3n 150n 350n)
Rvpp_high vpp_high_source vpp_high 100
Vvbb_low  vbb_low_source  0 PULSE(0 {vdd} 340n 0.3n 0.3n 100n 450n)
Rvbb_low  vbb_low_source  vbb_low 100

* ----------------------------------------------------------------------------
* Sequencer and loads
* ----------------------------------------------------------------------------

Xseq clk en clk_ok vdd_ok stby rec_en reg_off vpp_high vbb_low gates_off
+    cmp_clk p_up1 p_dn1 p_up2 p_dn2 p_chg1 p_chg2 p_off1 p_off2 p_rec p_lock
+    n_up1 n_dn1 n_up2 n_dn2 n_gnd1 n_gnd2 n_out1 n_out2 n_rec park
+    vdd vss sequencer

Ccmp_clk cmp_clk 0 10f
Cp_up1   p_up1   0 10f
Cp_dn1   p_dn1   0 10f
Cp_up2   p_up2   0 10f
Cp_dn2   p_dn2   0 10f
Cp_chg1  p_chg1  0 10f
Cp_chg2  p_chg2  0 10f
Cp_off1  p_off1  0 10f
Cp_off2  p_off2  0 10f
Cp_rec   p_rec   0 10f
Cp_lock  p_lock  0 10f
Cn_up1   n_up1   0 10f
Cn_dn1   n_dn1   0 10f
Cn_up2   n_up2   0 10f
Cn_dn2   n_dn2   0 10f
Cn_gnd1  n_gnd1  0 10f
Cn_gnd2  n_gnd2  0 10f
Cn_out1  n_out1  0 10f
Cn_out2  n_out2  0 10f
Cn_rec   n_rec   0 10f
Cpark    park    0 10f

.tran 1n 2850n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Edges are counted on the raw time points at half the supply, since a meas
* that finds no edge stops the run. With this stimulus the kit-cell netlist
* gave 6 p_up1, 8 n_out1, 12 p_rec and 8 n_rec edges and 20 dead slots in the
* fast window, and 5 dead slots in the standby window, at tt. VBB_LOW stays
* low for seven decisions at a time, so the VBB pump loses its lock and its
* recycling for part of each period.

.control
set num_threads=1
save i(Vsupply) clk cmp_clk p_up1 p_rec n_out1 n_rec p_lock p_off1 p_chg1
run

let half_supply = 0.5 * maximum(v(clk))

* supply current
let idd_fast = -1
let idd_stby = -1
meas tran idd_fast avg i(Vsupply) from=310n to=1310n
meas tran idd_stby avg i(Vsupply) from=1810n to=2810n
let idd_fast_ua = -1e6 * idd_fast
let idd_stby_ua = -1e6 * idd_stby
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_stby_ua = $&idd_stby_ua"

* rising edges in each window
let points      = length(time)
let later       = time[1,points-1]
let fast_window = (later ge 310n) * (later le 1310n)
let stby_window = (later ge 1810n) * (later le 2810n)

let high = v(p_up1) gt half_supply
let rises = high[1,points-1] * (1 - high[0,points-2])
let p_up1_edges = floor(mean(rises * fast_window) * (points - 1) + 0.5)
echo "p_up1_edges = $&p_up1_edges"

let high = v(n_out1) gt half_supply
let rises = high[1,points-1] * (1 - high[0,points-2])
let n_out1_edges = floor(mean(rises * fast_window) * (points - 1) + 0.5)
echo "n_out1_edges = $&n_out1_edges"

let high = v(p_rec) gt half_supply
let rises = high[1,points-1] * (1 - high[0,points-2])
let p_rec_edges = floor(mean(rises * fast_window) * (points - 1) + 0.5)
echo "p_rec_edges = $&p_rec_edges"

let high = v(n_rec) gt half_supply
let rises = high[1,points-1] * (1 - high[0,points-2])
let n_rec_edges = floor(mean(rises * fast_window) * (points - 1) + 0.5)
echo "n_rec_edges = $&n_rec_edges"

* dead slots (20 fast, 5 standby)
let high = v(cmp_clk) gt half_supply
let rises = high[1,points-1] * (1 - high[0,points-2])
let dead_slots_fast = floor(mean(rises * fast_window) * (points - 1) + 0.5)
let dead_slots_stby = floor(mean(rises * stby_window) * (points - 1) + 0.5)
echo "dead_slots_fast = $&dead_slots_fast"
echo "dead_slots_stby = $&dead_slots_stby"

* clock to output delay of cmp_clk at its first rise after 310 ns
let clk_rise = -1
let cmp_rise = -1
meas tran cmp_rise when v(cmp_clk)=$&half_supply rise=1 from=310n to=1310n
let window_start = cmp_rise - 5e-9
meas tran clk_rise when v(clk)=$&half_supply rise=1 from=$&window_start
let cmp_clk_delay_ns = 1e9 * (cmp_rise - clk_rise)
echo "cmp_clk_delay_ns = $&cmp_clk_delay_ns"

* lock and park
let p_lock_final = v(p_lock)[length(v(p_lock)) - 1] / maximum(v(clk))
echo "p_lock_final = $&p_lock_final"
let park_p_chg1 = -1
meas tran park_p_chg1 find v(p_chg1) at=40n
let park_p_chg1_v = park_p_chg1
echo "park_p_chg1_v = $&park_p_chg1_v"
.endc

.end
