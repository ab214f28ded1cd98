current_design wake_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# synchronous inputs
# The host launches tune1 and tune2 from the same 100 MHz clock.
# 3 ns covers its clock to output and the wiring, 0.5 ns is its fastest clock to output.
set synchronous_inputs [get_ports {tune1[*] tune2[*]}]
set_input_delay -clock clk -max 3.0 $synchronous_inputs
set_input_delay -clock clk -min 0.5 $synchronous_inputs

# asynchronous reset
# rst_n asserts at any time and the sequencer lets it go through two flip-flops of its own, so
# no path from the port is timed. Recovery and removal stay checked from that synchroniser to
# the flip-flops it releases. The en synchroniser clears on rst_n directly. Its second stage takes
# the cleared first stage on the releasing edge, and the first stage samples en, which is
# asynchronous anyway.
set_false_path -from [get_ports rst_n]

# outputs
# The host samples ready, busy and clk_req on the next edge of the same clock, and the level
# shifters take the other outputs as early, so 3 ns of the period is left outside.
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous wake request
# en meets the synchroniser at any phase of clk. It takes a zero input delay only so that
# it has a clock, and a bound of half a period replaces the setup check. Towards clk_req
# and bias_en the 3 ns output delay counts inside that bound. There is no hold check to meet.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
