# QVCO sequencer constraints

# 40 MHz bench clock
create_clock -name clk -period 25.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and wire delay, clock and data alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ENABLE comes from a register on CLK and arrives at most 15 ns after the rising edge, the
# datasheet's limit. RST_N is taken to be released by the host's reset synchroniser on the same
# clock, so its release is timed against the same window.
set_input_delay -clock clk -max 15.0 [get_ports {ENABLE RST_N}]
set_input_delay -clock clk -min 0.0 [get_ports {ENABLE RST_N}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports {ENABLE RST_N}]

# TRIP comes from the analog amplitude detector at any time. It enters only through the
# two-flop synchroniser (trip_meta_q, trip_sync_q), so no path from it is timed.
set_false_path -from [get_ports TRIP]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports TRIP]

# BIAS_EN and FAST follow ENABLE without a clock. An output delay of 9 ns leaves them 1 ns after
# ENABLE's latest arrival, so the bias keeps at least 9 ns before the first edge. CORE_EN goes to
# the same macro and takes the same budget.
set_output_delay -clock clk 9.0 [get_ports {BIAS_EN FAST CORE_EN}]

# READY and FAULT go to the host's registers on CLK.
set_output_delay -clock clk 5.0 [get_ports {READY FAULT}]

# a macro's input inverter or a host register, with about 100 um of wire
set_load 0.02 [all_outputs]
