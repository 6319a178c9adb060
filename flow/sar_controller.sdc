source /opt/signoff/sdc.tcl

set period 62.5
create_clock -name clk -period $period [get_ports clk]

# comp_clk carries clk to the comparator through one AND gate, so it is a forwarded clock,
# and the comparator's decision and the array's settling count from its pin
create_generated_clock -name comp_clk -source [get_ports clk] -combinational [get_ports comp_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# host side
set host_inputs [get_ports {rst_n en cal}]
set host_outputs [get_ports {dout[*] valid cal_done cal_err}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $host_inputs
set_input_delay {*}$outside -min 0.5 $host_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $host_outputs
set_output_delay {*}$outside -min 0 $host_outputs

# analog side
# The comparator resolves within 10 ns of its strobe, and its SR latch holds the decision
# until the next strobe. The array moves at the falling edge and must settle before the
# next strobe, and the controller and its bridges have 5 ns of that half cycle.
set_input_delay -clock comp_clk -max 10 [get_ports comp_out]
set_input_delay -clock comp_clk -min 0.3 [get_ports comp_out]
set_output_delay -clock comp_clk -max [expr {$period / 2 - 5}] [get_ports {dp[*] dn[*]}]
set_output_delay -clock comp_clk -min 0 [get_ports {dp[*] dn[*]}]

set analog_controls [get_ports {sample cm_en pd}]
set_output_delay {*}$outside -max [expr {$period / 2 - 5}] $analog_controls
set_output_delay {*}$outside -min 0 $analog_controls
