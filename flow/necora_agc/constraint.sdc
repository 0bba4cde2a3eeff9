current_design necora_agc

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# gates of the strings' largest tap switches pair and of their range switches, with wires
set_load 0.15 [get_ports {sel[*]}]
set_load 0.05 [get_ports range]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# quasi-static settings from the chip's registers
set settings [get_ports {agc_en code_in[*] attack[*] release_sel[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $settings
set_input_delay {*}$outside -min 0 $settings

# The detector's decisions, hold and the reset's release each enter a chain of two flip-flops,
# so they are timed as asynchronous inputs with a bound on the wire to the first flip-flop and no
# hold or removal check.
set asynchronous [get_ports {over under zc hold rst_n}]
set_input_delay {*}$outside 0 $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
