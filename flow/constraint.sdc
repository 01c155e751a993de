# clocks
create_clock -name ref_clk -period 12.5 [get_ports ref_clk]
# the top band at ff_cold divided by 30
create_clock -name div_clk -period 10.5 [get_ports div_clk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [get_ports reg_read_data*]
# the analog blocks sit across the macro's edge, so their inputs count with 20 fF of wire
set analog_outputs [get_ports {pll_en band* pump_code* tune_hold tune_sel* program* swallow locked lock_lost}]
set_load 0.020 $analog_outputs

# register port
set register_inputs [get_ports {reg_address* reg_write reg_write_data*}]
set_input_delay -clock ref_clk -max 5.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
# reg_read_data is decoded from reg_address in the same cycle, so the host's budget is split in three
set_output_delay -clock ref_clk -max 4.0 [get_ports reg_read_data*]
set_output_delay -clock ref_clk -min 0.0 [get_ports reg_read_data*]

# analog outputs
# The blocks take these as levels that change at most once in many reference cycles, so half a
# period is left for the wire and the level shifting beyond the edge.
set_output_delay -clock ref_clk -max 6.25 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# asynchronous reset
# reset_n is released on its own and synchronised in each domain, so it keeps a bound and no hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# gray count crossing
# The clocks are asynchronous and the Gray count is the only path between them. Clock groups or a
# false path would leave it unbounded, so each bit is held to one div_clk period, less margin, with
# no hold check. Synthesis may merge the top Gray bit with the binary count's, so the start is the clock.
set gray_samples [get_pins {counter.fall_first*/D counter.rise_first*/D}]
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks div_clk] -to $gray_samples
set_false_path -hold -from [get_clocks div_clk] -to $gray_samples
