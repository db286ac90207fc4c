# ============================================================================
# constraint.sdc               sequencer timing at 40 MHz
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# The heaviest load is a level_shift_lo input, about 20 fF of gate (mostly
# its 8 um thick-oxide PMOS) and 10 fF of wire, and every output is given it.
set_load 0.030 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator decisions
# ----------------------------------------------------------------------------
# A decision follows cmp_clk, which leaves within the 5 ns output budget
# below, by at most 2.4 ns of comparator delay over the crossed corners, and
# is sampled at the falling edge. 8 ns leaves 0.6 ns for wire. The earliest
# change is 1 ns, since the fastest comparator needs 0.6 ns.

set_input_delay -clock clk -max 8.0 [get_ports {vpp_high vbb_low}]
set_input_delay -clock clk -min 1.0 [get_ports {vpp_high vbb_low}]

# ----------------------------------------------------------------------------
# Mode pins
# ----------------------------------------------------------------------------
# STBY, REC_EN and REG_OFF change only between modes. They are still timed,
# with a fifth of the period for the register that drives them and its route.

set_input_delay -clock clk -max 5.0 [get_ports {stby rec_en reg_off}]
set_input_delay -clock clk -min 0.0 [get_ports {stby rec_en reg_off}]

# ----------------------------------------------------------------------------
# Enable
# ----------------------------------------------------------------------------
# EN clears the registers asynchronously and its release is retimed by the
# enable synchroniser, so only its route is bounded, to one period, and its
# removal is not checked. The input delay only attaches the port to clk.

set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Every output must settle within 5 ns of the clock edge that launches it.
# p_rec and n_rec also change at the falling edge, so the delay is a half
# period less 5 ns, given against both edges, which holds the rising-edge
# outputs to the same 5 ns.

set_output_delay -clock clk -max 7.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 7.5 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
