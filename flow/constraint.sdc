# Range sequencer, vin domain

create_clock -name clk -period 50 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set asynchronous [get_ports {hi sleep rst_n}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Asynchronous inputs
# hi, sleep and rst_n change at any time and enter two-flop synchronisers, so no clock
# edge relates to them. They are launched at the clock edge only to be timed at all,
# and set_max_delay keeps a 5 ns bound on every path from the pins (the synchronisers'
# first stages, and hi and sleep through to ready) without counting the clock tree.
# Hold and removal from them mean nothing and hold repair would only pad the pins, so
# they are false paths.
set_input_delay 0 -clock clk $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs
# en, bias_hi, awake and ready drive the regulator's switches and the chip, which no
# clock here samples.
# A zero output delay asks for every output to settle within the period.
set_output_delay 0 -clock clk $outputs
