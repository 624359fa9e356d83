current_design la_seq

set period 20.0
create_clock -name clk -period $period [get_ports clk]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and bias_ok are asynchronous and only clear the registers. At the
# release every register but the synchroniser's first already holds its next
# value, and the second stage resolves the first, so no recovery or removal
# against clk is needed. The release is held to one period at every register
# instead, and its hold check is cut.
set_max_delay $period -ignore_clock_latency -from [get_ports {en bias_ok}]
set_false_path -hold -from [get_ports {en bias_ok}]

# fast and ready are levels that the analog core and the CDR take without
# this clock, so they are only held to settle within half a period
set_output_delay -max [expr {$period / 2}] -clock clk [get_ports {fast ready}]
set_output_delay -min 0 -clock clk [get_ports {fast ready}]
