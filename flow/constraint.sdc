# hesper_ctrl constraints

current_design hesper_ctrl

set clk_period 10.0
set io_share 0.2

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# trig is the comparator's output and bears no phase to clk, and every crossing goes through a two-stage synchroniser, so its paths are cut
create_clock -name trig -period $clk_period [get_ports trig]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks trig]

# Inputs
# rst_n is asserted asynchronously, and its release is timed as if the readout drove it from clk
set_input_delay [expr {$clk_period * $io_share}] -clock clk \
    [get_ports {rst_n cfg_thr_en cfg_hyst_en}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n cfg_thr_en cfg_hyst_en trig}]

# Outputs
# The load estimates a switch driver's gate and its wire in the analog blocks
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
