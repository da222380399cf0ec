create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set slot_inputs [get_ports {rst_n run slot_sel[*]}]
set pump_input [get_ports pump_bit]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# one kit buffer at the channel and its wire
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port delays count from the mean clock arrival at the registers once the tree is built, and from the
# ideal clock before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The slot inputs come from the array's phase generator on the same clock and settle within a fifth of the
# period. Every output must settle within a tenth of the cycle, the tolerance of the phase edges at the
# channel's switches.
set_input_delay {*}$outside -max 20 $slot_inputs
set_input_delay {*}$outside -min 0 $slot_inputs
set_output_delay {*}$outside -max 90 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# pump_bit comes from the channel's latch, asynchronous to clk, and reaches only its two-register
# synchroniser. Its path keeps a bound of a tenth of the cycle, and it has no hold check.
set_input_delay {*}$outside 0 $pump_input
set_max_delay 10 -ignore_clock_latency -from $pump_input
set_false_path -hold -from $pump_input
