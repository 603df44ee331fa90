# Sequencer constraints

create_clock -name clk -period 100 [get_ports clk]

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Set the port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Bound the asynchronous inputs
# wake is asynchronous to clk. It reaches the two-flop synchronizer and the
# clock gate's latch, which settle a late edge themselves. A late release of
# rst_n can only upset wake_meta, because every other flip-flop's input
# equals its reset value at the first gated edge. Both are referred to clk so
# that every endpoint has a clock, and then get a bound of a tenth of the
# period in place of the clocked setup check, and no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n wake}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n wake}]
set_false_path -hold -from [get_ports {rst_n wake}]

# Time settle_cycles as quasi-static
# settle_cycles must be held while wake is high, and it is sampled on entry
# to settling, on the 27th clock edge after wake rises. Its setup is kept at
# one cycle, and its hold check is moved back a cycle because it never
# changes near the sampling edge.
set_input_delay -clock clk -max 20 [get_ports {settle_cycles[*]}]
set_input_delay -clock clk -min 0 [get_ports {settle_cycles[*]}]
set_multicycle_path -hold 1 -from [get_ports {settle_cycles[*]}]

# Budget the outputs
# bias_en, settle and ready drive the analog blocks, which have no clock.
# The budget keeps each output close to its flip-flop.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
