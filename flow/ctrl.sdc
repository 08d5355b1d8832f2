# Constraints of the controller, for the flow and for flow/slack.tcl

# clock
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Every input is asynchronous to clk: the serial port is oversampled through
# two-stage synchronisers, and en and rst_n reach the registers as resets. The
# outputs drive analog enables and a pin that the host samples with its own
# sclk. The ports are therefore bounded by a delay of a fifth of the period
# from or to the registers, with no hold check.
set port_bound [expr {0.2 * $clk_period}]
set_input_delay 0 -clock clk $inputs
set_output_delay 0 -clock clk $outputs
set_max_delay -ignore_clock_latency $port_bound -from $inputs
set_max_delay -ignore_clock_latency $port_bound -to $outputs
set_false_path -hold -from $inputs
set_false_path -hold -to $outputs

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
