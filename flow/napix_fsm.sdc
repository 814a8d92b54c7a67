# napix fsm constraints

current_design napix_fsm

# 20 MHz clock
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# CLK arrives with the datasheet's 2.0 ns edge (10 to 90%), taken here as the Liberty's 20 to 80% slew, which
# is slower than the same edge in that measure.
set_input_transition 2.0 [get_ports CLK]
set_load 0.01 [all_outputs]

# synchronous inputs and outputs
set data_inputs [get_ports {RST_N FAST EXP[*]}]
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PDN and CMP are asynchronous and enter two-flip-flop synchronisers, so only their wire delay is bounded.
set async_inputs [get_ports {PDN CMP}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
