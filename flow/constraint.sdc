source /opt/signoff/sdc.tcl

create_clock -name clk -period 40 [get_ports clk]

# hi and lo clock the sticky window flags, so each gets a clock at the 10 ns bit to have the flags timed.
# Their crossings with clk are bounded rather than cut, because the flags reach the sequencer only through
# two-flop synchronisers and are cleared two clocks ahead of each window.
create_clock -name hi -period 10 [get_ports hi]
create_clock -name lo -period 10 [get_ports lo]
set_max_delay 5 -ignore_clock_latency -from [get_clocks {hi lo}] -to [get_clocks clk]
set_max_delay 5 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {hi lo}]
set_false_path -hold -from [get_clocks {hi lo}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {hi lo}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# pd, rstn and ready are asynchronous, so they are bounded into the clock gate and the synchronisers with no hold check
set asynchronous_inputs [get_ports {pd rstn ready}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 5 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
