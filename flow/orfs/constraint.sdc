current_design la_seq

set period 20.0
create_clock -name clk -period $period [get_ports clk]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en, bias_ok, rate and trim are asynchronous to clk. They are timed from a
# clock edge only so that no endpoint is left unconstrained.
set control [get_ports {en bias_ok rate trim[*]}]
set_input_delay 0 -clock clk $control

# en and bias_ok clear the registers that carry state across a release, and
# at the release each of them but the release synchroniser's first already
# holds its next value. rate and trim reach the setting synchroniser's first
# stage, and the copies' set and clear only in reset. So each control is held
# to one period at every register instead of recovery and removal against
# clk, which also keeps the bits of trim within a clock of each other, and its
# hold checks are cut.
set_max_delay $period -ignore_clock_latency -from $control
set_false_path -hold -from $control

# clock gate: its setup and hold on en are covered by the bound above, since a
# gated edge cut short as en rises or falls meets only registers held in reset
# and registers that are written again before they are read

# fast, ready and the setting copies are levels that the analog core and the
# CDR take without this clock, so they are only held to settle within half a
# period
set_output_delay -max [expr {$period / 2}] -clock clk [get_ports {fast ready rate_q trim_q[*]}]
set_output_delay -min 0 -clock clk [get_ports {fast ready rate_q trim_q[*]}]
